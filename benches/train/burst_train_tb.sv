`timescale 1ns/1ps
// Power-amplifier bursts on rembar_model over many radio frames
module burst_train_tb;

    localparam int  FRAMES = 200;
    localparam real FRAME = 10.0e6;
    localparam real BURST = 577.0e3;
    localparam real EDGE = 1.0e3;
    localparam real HIGH = 3.6;
    localparam real LOW = 2.1;

    // Burst starts within each frame, ns
    real starts [4] = '{0.5e6, 3.0e6, 5.5e6, 8.0e6};

    real vbat = HIGH;
    real dvdd = 1.8;
    real vss = 0.0;
    real vref;
    logic pd = 1'b0;
    logic ready;

    rembar_model ip (.vbat(vbat), .dvdd(dvdd), .vss(vss), .pd(pd), .ready(ready), .vref(vref));

    bit watching = 1'b0;
    int ready_falls = 0;
    int steps = 0;
    real reference;
    real excursion = 0.0;
    real rail_low = 1.0e9;
    real rail_high = -1.0e9;

    // Extremes after ready
    always @(vref)
        if (watching && (vref - reference > excursion || reference - vref > excursion))
            excursion = (vref > reference) ? vref - reference : reference - vref;

    always @(ip.vreg)
        if (watching) begin
            if (ip.vreg < rail_low)
                rail_low = ip.vreg;
            if (ip.vreg > rail_high)
                rail_high = ip.vreg;
        end

    always @(negedge ready)
        if (watching)
            ready_falls++;

    // Battery edge, in 10 steps
    task automatic move_battery(input real target);
        real start;
        reference = vref;
        steps++;
        start = vbat;
        for (int step = 1; step <= 10; step++)
            #(EDGE / 10) vbat = start + (target - start) * step / 10.0;
    endtask

    realtime frame_start;

    initial begin
        // Start-up and settling
        for (int wait_step = 0; wait_step < 1000 && ready !== 1'b1; wait_step++)
            #1us;
        if (ready !== 1'b1) begin
            $display("ready did not rise within 1 ms of the start");
            $display("started = 0");
            $finish;
        end
        $display("ready at %0.1f us", $realtime / 1000.0);
        #1ms;
        reference = vref;
        rail_low = ip.vreg;
        rail_high = ip.vreg;
        watching = 1'b1;

        // Frames
        for (int frame = 0; frame < FRAMES; frame++) begin
            frame_start = $realtime;
            foreach (starts[burst]) begin
                #(frame_start + starts[burst] - $realtime);
                move_battery(LOW);
                #(BURST - EDGE);
                move_battery(HIGH);
            end
            #(frame_start + FRAME - $realtime);
        end

        $display("started = 1");
        $display("frames = %0d", FRAMES);
        $display("battery_steps = %0d", steps);
        $display("ready_falls = %0d", ready_falls);
        $display("dvref_mv = %0.4f", excursion * 1.0e3);
        $display("vreg_min_v = %0.4f", rail_low);
        $display("vreg_max_v = %0.4f", rail_high);
        $display("vref_end_v = %0.5f", vref);
        $finish;
    end

endmodule
