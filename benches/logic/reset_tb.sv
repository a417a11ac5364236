`timescale 1ns/1ps
// Unknown outputs of rembar_ctrl after reset, around rembar_model
module reset_tb;

    localparam real PERIOD = 1.0e9 / 32768.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        write = 1'b0;
    logic [1:0]  address = 2'd0;
    logic [15:0] write_data = 16'd0;
    logic [15:0] read_data;
    logic        fault;
    logic        pd;
    logic        ready;

    real vbat = 3.3;
    real dvdd = 1.8;
    real vss = 0.0;
    real vref;

    bit clock_on = 1'b0;

    // pd, fault and the read data of every address
    bit unknown [0:65];

    rembar_ctrl ctrl (
        .clk(clk), .rst_n(rst_n),
        .write(write), .address(address), .write_data(write_data), .read_data(read_data),
        .fault(fault), .pd(pd), .ready(ready)
    );

    rembar_model ip (.vbat(vbat), .dvdd(dvdd), .vss(vss), .pd(pd), .ready(ready), .vref(vref));

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    task automatic sample();
        for (int where = 0; where < 4; where++) begin
            address = where[1:0];
            #1;
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if ($isunknown(read_data[bit_index]))
                    unknown[2 + 16 * where + bit_index] = 1'b1;
        end
        if ($isunknown(pd))
            unknown[0] = 1'b1;
        if ($isunknown(fault))
            unknown[1] = 1'b1;
    endtask

    int count;

    initial begin
        // Asynchronous reset with the clock stopped
        rst_n = 1'b0;
        #10;
        sample();

        // Clock running in reset
        clock_on = 1'b1;
        repeat (2) @(negedge clk) sample();

        // After release
        @(negedge clk) rst_n = 1'b1;
        repeat (6) @(negedge clk) sample();

        count = 0;
        foreach (unknown[index])
            if (unknown[index]) begin
                count++;
                if (index < 2)
                    $display("unknown: %s", index == 0 ? "pd" : "fault");
                else
                    $display("unknown: read_data[%0d] at address %0d", (index - 2) % 16, (index - 2) / 16);
            end
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
