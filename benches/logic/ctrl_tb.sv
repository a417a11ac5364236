`timescale 1ns/1ps
// Self-checking bench of rembar_ctrl around rembar_model
module ctrl_tb;

    localparam real PERIOD = 1.0e9 / 32768.0;

    localparam logic [1:0] CONTROL = 2'd0;
    localparam logic [1:0] TIMEOUT = 2'd1;
    localparam logic [1:0] STATUS  = 2'd2;

    localparam int READY      = 0;
    localparam int START_FAULT = 1;
    localparam int DROP_FAULT  = 2;
    localparam int PD          = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        write = 1'b0;
    logic [1:0]  address = CONTROL;
    logic [15:0] write_data = 16'd0;
    logic [15:0] read_data;
    logic        fault;
    logic        pd;
    logic        ready;

    real vbat = 3.3;
    real dvdd = 1.8;
    real vss = 0.0;
    real vref;

    int failures = 0;
    int pd_rises = 0;
    bit fault_expected = 1'b0;

    rembar_ctrl ctrl (
        .clk(clk), .rst_n(rst_n),
        .write(write), .address(address), .write_data(write_data), .read_data(read_data),
        .fault(fault), .pd(pd), .ready(ready)
    );

    rembar_model ip (.vbat(vbat), .dvdd(dvdd), .vss(vss), .pd(pd), .ready(ready), .vref(vref));

    always #(PERIOD / 2) clk = ~clk;

    // Checks
    task automatic check(input string name, input bit condition);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0.1f us", name, $realtime / 1000.0);
        end
    endtask

    task automatic check_status(input string name, input logic [15:0] expected);
        logic [15:0] value;
        read_register(STATUS, value);
        if (value !== expected) begin
            failures++;
            $display("FAIL %s: status %b, expected %b at %0.1f us", name, value[3:0], expected[3:0],
                     $realtime / 1000.0);
        end
        check({name, ", fault pin"}, fault === (expected[START_FAULT] | expected[DROP_FAULT]));
    endtask

    // Register access, driven on the falling edge
    task automatic write_register(input logic [1:0] where, input logic [15:0] value);
        @(negedge clk);
        write = 1'b1;
        address = where;
        write_data = value;
        @(negedge clk);
        write = 1'b0;
    endtask

    task automatic read_register(input logic [1:0] where, output logic [15:0] value);
        @(negedge clk);
        address = where;
        #1 value = read_data;
    endtask

    // Cycles until the synchronised ready is seen, or limit
    task automatic wait_ready(input string name, input int limit, output int cycles);
        logic [15:0] value;
        cycles = 0;
        read_register(STATUS, value);
        while (!value[READY] && cycles < limit) begin
            cycles++;
            read_register(STATUS, value);
        end
        check({name, ", ready within ", $sformatf("%0d", limit), " cycles"}, value[READY] === 1'b1);
    endtask

    task automatic wait_not_ready(input string name, input int limit);
        logic [15:0] value;
        int cycles;
        cycles = 0;
        read_register(STATUS, value);
        while (value[READY] && cycles < limit) begin
            cycles++;
            read_register(STATUS, value);
        end
        check({name, ", synchronised ready falls"}, value[READY] === 1'b0);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Battery edges of 1 us
    task automatic move_battery(input real target);
        real start;
        start = vbat;
        for (int step = 1; step <= 10; step++) begin
            #100 vbat = start + (target - start) * step / 10.0;
        end
    endtask

    // pd must never fall while the synchroniser still holds ready high
    logic pd_before;
    logic ready_sync_before;
    always @(posedge clk) begin
        pd_before = pd;
        ready_sync_before = ctrl.ready_sync;
    end
    always @(negedge clk) begin
        if (pd_before === 1'b1 && pd === 1'b0)
            check("pd released with the synchronised ready still high", ready_sync_before === 1'b0);
        if (pd_before === 1'b0 && pd === 1'b1)
            pd_rises++;
    end

    always @(posedge fault)
        check("fault raised where none is expected", fault_expected);

    int cycles;
    logic [15:0] value;
    realtime pd_fell;
    realtime fault_rose;

    initial begin
        // Reset
        #(3 * PERIOD);
        check("pd low in reset", pd === 1'b0);
        @(negedge clk) rst_n = 1'b1;

        // Normal start-up
        wait_ready("start-up after reset", 12, cycles);
        $display("start-up: ready seen after %0d cycles", cycles);
        check_status("after start-up", 16'b0001);
        read_register(CONTROL, value);
        check("enable set out of reset", value === 16'd1);
        read_register(TIMEOUT, value);
        check("timeout out of reset", value === 16'd16);

        // Enable drops of one and two cycles
        for (int width = 1; width <= 2; width++) begin
            string name;
            name = $sformatf("%0d-cycle enable drop", width);
            pd_rises = 0;
            @(negedge clk);
            write = 1'b1;
            address = CONTROL;
            write_data = 16'd0;
            repeat (width) @(negedge clk);
            write_data = 16'd1;
            @(negedge clk);
            write = 1'b0;
            wait_not_ready(name, 4);
            wait_ready(name, 20, cycles);
            $display("%s: ready seen again after %0d cycles", name, cycles);
            check({name, ", pd raised"}, pd_rises == 1);
            check_status(name, 16'b0001);
        end

        // Brown-out
        fault_expected = 1'b1;
        move_battery(1.6);
        #1ms;
        check("brown-out, ready from the IP falls", ready === 1'b0);
        move_battery(3.3);
        wait_ready("return from brown-out", 20, cycles);
        $display("brown-out: ready seen again after %0d cycles", cycles);
        check_status("after brown-out", 16'b0111);

        // Software clears each fault
        write_register(STATUS, 16'b0100);
        check_status("drop fault cleared", 16'b0011);
        write_register(STATUS, 16'b0010);
        check_status("start fault cleared", 16'b0001);
        fault_expected = 1'b0;

        // Battery too low to start
        write_register(CONTROL, 16'd0);
        wait_cycles(4);
        check_status("disabled", 16'b1000);
        vbat = 1.8;
        write_register(TIMEOUT, 16'd8);
        fault_expected = 1'b1;
        fork
            begin
                @(negedge pd) pd_fell = $realtime;
                @(posedge fault) fault_rose = $realtime;
            end
            write_register(CONTROL, 16'd1);
        join
        cycles = $rtoi((fault_rose - pd_fell) / PERIOD + 0.5);
        $display("low battery: start fault %0d cycles after pd fell", cycles);
        check("low battery, timeout after exactly 8 cycles", cycles == 8);
        check_status("low battery", 16'b0010);

        // The battery returns
        move_battery(3.3);
        wait_ready("return from low battery", 20, cycles);
        check_status("after low battery", 16'b0011);
        write_register(STATUS, 16'b0110);
        fault_expected = 1'b0;
        wait_cycles(20);
        check_status("after the low battery cleared", 16'b0001);

        // TIMEOUT lowered under the count during a start that cannot complete
        write_register(CONTROL, 16'd0);
        wait_cycles(4);
        vbat = 1.8;
        write_register(TIMEOUT, 16'd16);
        write_register(CONTROL, 16'd1);
        wait_cycles(10);
        check_status("long timeout, still starting", 16'b0000);
        fault_expected = 1'b1;
        write_register(TIMEOUT, 16'd4);
        wait_cycles(2);
        check_status("timeout lowered under the count", 16'b0010);
        wait_cycles(20);
        write_register(STATUS, 16'b0010);
        check_status("start fault reported once a start", 16'b0000);

        // The battery returns
        move_battery(3.3);
        wait_ready("return after the lowered timeout", 20, cycles);
        fault_expected = 1'b0;
        write_register(TIMEOUT, 16'd16);
        wait_cycles(20);
        check_status("end", 16'b0001);

        $display("failures = %0d", failures);
        $finish;
    end

    // Whole bench bound
    initial begin
        #100ms;
        $display("FAIL the bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
