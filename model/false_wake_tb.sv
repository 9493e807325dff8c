`timescale 1ns / 1ps

// Long noisy records of the model. With +mode=rate it holds the field at
// +amplitude= mV for +decisions= decisions and counts the rises of wake. With
// +mode=detect it repeats bursts of 50 decisions (100 us) at that amplitude,
// each after 8 decisions with no field, and counts the bursts that raise wake.
// The noise is the model's, times +scale=, from the seed +seed=. +code= sets thr,
// 01 when it is not given.
module false_wake_tb;

    logic clk = 1'b0;
    logic pd  = 1'b1;
    logic dec;
    logic wake;
    logic wake_before = 1'b0;
    real  amplitude;
    real  scale;
    int   decisions;
    int   seed;
    string mode;
    longint made = 0;
    longint wakes = 0;
    longint bursts = 0;
    longint detected = 0;
    int   position = 0;
    logic seen = 1'b0;

    localparam int BURST = 50;
    localparam int GAP   = 8;

    logic [1:0] thr = 2'b01;

    teawake_model model (.clk(clk), .pd(pd), .thr(thr), .dec(dec), .wake(wake));

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("scale=%f", scale)
            || !$value$plusargs("decisions=%d", decisions) || !$value$plusargs("seed=%d", seed)
            || !$value$plusargs("mode=%s", mode) || (mode != "rate" && mode != "detect")) begin
            $display("error: give +mode=rate|detect +amplitude= +scale= +decisions= +seed=");
            $finish(1);
        end
        if ($value$plusargs("code=%b", thr))
            $display("threshold code %b", thr);
        model.seed = seed;
        model.noise_scale = scale;
        model.amplitude_mv = mode == "rate" ? amplitude : 0.0;
        #2003 pd = 1'b0;
    end

    // 500 kHz clock
    initial begin
        #1000;
        forever begin
            clk = 1'b1;
            #1000;
            clk = 1'b0;
            #1000;
        end
    end

    // counted after the qualifier's 16 ignored decisions and 16 more for the amplifier to settle
    always @(posedge clk) begin
        #10;
        if (!pd) begin
            made = made + 1;
            if (made > 32) begin
                if (mode == "rate") begin
                    if (wake && !wake_before)
                        wakes = wakes + 1;
                end else begin
                    if (position < BURST && wake)
                        seen = 1'b1;
                    position = position + 1;
                    if (position == BURST) begin
                        bursts = bursts + 1;
                        if (seen)
                            detected = detected + 1;
                        model.amplitude_mv = 0.0;
                    end
                    if (position == BURST + GAP) begin
                        position = 0;
                        seen = 1'b0;
                        model.amplitude_mv = amplitude;
                    end
                end
            end
            if (made == 32 && mode == "detect")
                model.amplitude_mv = amplitude;
            wake_before = wake;
            if (made == longint'(decisions) + 32) begin
                if (mode == "rate")
                    $display("decisions = %0d\nwakes = %0d", decisions, wakes);
                else
                    $display("bursts = %0d\ndetected = %0d", bursts, detected);
                $finish;
            end
        end
    end

endmodule
