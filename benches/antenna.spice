* loop antenna and tuning network, outside the core
* The tank floats between hot (rfin) and cold (rfb). loop_antenna_env takes its
* EMF envelope, in volts of peak EMF, from the node env. loop_antenna carries up
* to two OOK bursts, amplitude a1 from t1on to t1off and a2 from t2on to t2off.
* The source vcal carries the AC stimulus that the decks use to set the EMF for
* a stated peak at rfin.

.subckt loop_antenna_env hot cold env ctune=136.5p
* 1 uH loop, Q 20 at 13.56 MHz
lloop hot loss 1u
rloss loss emf 4.26

* carrier
bemf emf cal v = v(env) * sin(6.283185307*13.56e6*time)
vcal cal cold dc 0 ac 1

* tuning capacitor, board part
ctune hot cold {ctune}
.ends loop_antenna_env

.subckt loop_antenna hot cold a1=0 t1on=0 t1off=0 a2=0 t2on=0 t2off=0 ctune=136.5p
* OOK bursts
benv env 0 v = a1*u(time-t1on)*u(t1off-time) + a2*u(time-t2on)*u(t2off-time)
xloop hot cold env loop_antenna_env ctune={ctune}
.ends loop_antenna
