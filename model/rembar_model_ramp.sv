`timescale 1ns/1ps

// The model from a 10 us ramp of both supplies, pd low, printing its settled state and ready time
module rembar_model_ramp;

    real vbat = 0.0;
    real dvdd = 0.0;
    logic pd = 1'b0;
    logic ready;
    real vref;

    real battery = 3.3;
    real logic_supply = 1.8;
    real run_us = 1000.0;
    real ready_us = -1.0;

    rembar_model dut (.vbat(vbat), .dvdd(dvdd), .vss(0.0), .pd(pd), .ready(ready), .vref(vref));

    initial begin
        if ($value$plusargs("battery=%f", battery)) ;
        if ($value$plusargs("dvdd=%f", logic_supply)) ;
        if ($value$plusargs("run_us=%f", run_us)) ;
        for (int step = 1; step <= 100; step++) begin
            #100;
            vbat = battery * step / 100.0;
            dvdd = logic_supply * step / 100.0;
        end
        #(run_us * 1000.0 - 10000.0);
        if (ready_us < 0)
            $display("ready_us = none");
        else
            $display("ready_us = %.4f", ready_us);
        $display("vref = %.9f", vref);
        $display("vreg = %.9f", dut.vreg);
        $display("supply_current = %.6e", dut.supply_current);
        $finish;
    end

    always @(posedge ready)
        if (ready_us < 0)
            ready_us = $realtime / 1000.0;

endmodule
