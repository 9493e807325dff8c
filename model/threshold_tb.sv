`timescale 1ns / 1ps

// Threshold run of the model on the transistor threshold deck's timing: pd
// released at 2 us, no field until 28 us, then the peak squared ramps linearly
// from alow squared to ahigh squared by 68 us and back by 108 us. It writes the
// vdm rise every 100 ns and each decision, read before the falling clock edge.
// +code= sets thr, 01 when it is not given.
module threshold_tb;

    logic clk = 1'b0;
    logic pd  = 1'b1;
    logic dec;
    logic wake;
    real  alow_mv;
    real  ahigh_mv;
    real  ramp;
    real  rise_time;
    int   wave;
    int   found;

    logic [1:0] thr = 2'b01;

    teawake_model model (.clk(clk), .pd(pd), .thr(thr), .dec(dec), .wake(wake));

    // 500 kHz clock, first rise at 1 us, as in the chain rig
    initial begin
        #1000;
        forever begin
            clk = 1'b1;
            #1000;
            clk = 1'b0;
            #1000;
        end
    end

    function automatic real amplitude_at(input real t_us);
        if (t_us <= 28.0)
            return 0.0;
        ramp = t_us <= 68.0 ? (t_us - 28.0) / 40.0 : (t_us <= 108.0 ? (108.0 - t_us) / 40.0 : 0.0);
        return $sqrt(alow_mv * alow_mv + (ahigh_mv * ahigh_mv - alow_mv * alow_mv) * ramp);
    endfunction

    // field follows the ramp in 100 ns steps
    initial begin
        if (!$value$plusargs("alow=%f", alow_mv) || !$value$plusargs("ahigh=%f", ahigh_mv)) begin
            $display("error: give +alow= and +ahigh= in mV");
            $finish(1);
        end
        if ($value$plusargs("code=%b", thr))
            $display("threshold code %b", thr);
        wave  = $fopen("model_vdm.txt", "w");
        found = $fopen("model_decisions.txt", "w");
        $fwrite(wave, "time vdm\n");
        $fwrite(found, "time dec\n");
        #2003 pd = 1'b0;
    end

    always #100 begin
        model.amplitude_mv = amplitude_at($realtime / 1000.0);
        $fwrite(wave, "%e %e\n", $realtime * 1e-9, 1e-3 * model.rise_mv(model.amplitude_mv));
        if ($realtime >= 109500.0) begin
            $fclose(wave);
            $fclose(found);
            $finish;
        end
    end

    // evaluation time and bit, read just before the falling edge
    always @(posedge clk) rise_time = $realtime;
    always @(negedge clk) if (!pd) $fwrite(found, "%e %0d\n", rise_time * 1e-9, dec);

endmodule
