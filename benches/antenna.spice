* loop antenna and tuning network, outside the core
* The tank floats between hot (rfin) and cold (rfb). loop_antenna_env takes its
* EMF envelope, in volts of peak EMF, from the node env. loop_antenna carries up
* to two OOK bursts, amplitude a1 from t1on to t1off and a2 from t2on to t2off.
* The source vcal carries an AC stimulus for calibration runs.

* Peak at rfin over peak EMF at 13.56 MHz in the chain decks' transient. An .ac
* run of this tank on tw_det gives about 18.5, but the trapezoidal rule at the
* decks' 5 ns step warps the tank's frequency by about 1 percent, which at Q 20
* costs 6 percent of the gain. The field clamp on rfin takes about 1 percent
* more, so 17.21 centers the peaks that the detect bench measured over its six
* corners with 17.38 (14.80 to 14.89 and 49.49 to 49.83 mV) on their stated
* values. The chain decks can't measure the gain themselves,
* because Icarus under d_cosim runs once per ngspice process, so no analysis may
* come before their transient. Each chain deck prints the peak it measured at
* rfin, and a row holds it within 1 percent of the stated peak.
.param tank_gain=17.21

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
