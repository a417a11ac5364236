// Control logic of the REMBAR reference, on the always-on clock.
// An enable register, set out of reset, drives pd low, and ready from the IP
// comes back through a two-flop synchroniser. A start-up timeout and a check of
// falling ready raise sticky faults that software clears by writing ones to them.
// After enable is cleared, pd stays high until the synchronised ready is low, so
// a short enable drop always restarts the IP cleanly and never reads stale ready.
module rembar_ctrl (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        write,
    input  logic [1:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    output logic        fault,

    output logic        pd,
    input  logic        ready
);

    localparam logic [1:0] CONTROL = 2'd0;
    localparam logic [1:0] TIMEOUT = 2'd1;
    localparam logic [1:0] STATUS  = 2'd2;

    localparam logic [15:0] TIMEOUT_RESET = 16'd16;

    localparam logic [1:0] OFF      = 2'd0;
    localparam logic [1:0] STARTING = 2'd1;
    localparam logic [1:0] RUNNING  = 2'd2;

    logic        enable;
    logic [15:0] timeout;
    logic        ready_meta;
    logic        ready_sync;
    logic [1:0]  state;
    logic [15:0] count;
    logic        start_fault;
    logic        drop_fault;
    logic        start_reported;

    logic        clear_start;
    logic        clear_drop;
    logic        timed_out;
    logic        dropped;

    // Registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable  <= 1'b1;
            timeout <= TIMEOUT_RESET;
        end else if (write) begin
            if (address == CONTROL)
                enable <= write_data[0];
            if (address == TIMEOUT)
                timeout <= write_data;
        end
    end

    // Ready synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            ready_meta <= ready;
            ready_sync <= ready_meta;
        end
    end

    // Sequence
    // Reset leaves the IP starting, so the reference comes up while the SoC is still held in reset.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= STARTING;
            count <= 16'd0;
        end else begin
            case (state)
                OFF:
                    if (enable && !ready_sync) begin
                        state <= STARTING;
                        count <= 16'd0;
                    end
                STARTING:
                    if (!enable)
                        state <= OFF;
                    else if (ready_sync)
                        state <= RUNNING;
                    else if (count != 16'hffff)
                        count <= count + 16'd1;
                RUNNING:
                    if (!enable)
                        state <= OFF;
                    else if (!ready_sync) begin
                        state <= STARTING;
                        count <= 16'd0;
                    end
                default:
                    state <= OFF;
            endcase
        end
    end

    assign pd = (state == OFF);

    // Faults
    // A timeout of zero disables the start-up check. The count is compared as at
    // least, not equal, so a TIMEOUT lowered under the count during a start still
    // reports at once; start_reported keeps it to one report a start.
    assign timed_out = (state == STARTING) && enable && !ready_sync && !start_reported
                       && (timeout != 16'd0) && ({1'b0, count} + 17'd1 >= {1'b0, timeout});
    assign dropped   = (state == RUNNING) && enable && !ready_sync;

    assign clear_start = write && (address == STATUS) && write_data[1];
    assign clear_drop  = write && (address == STATUS) && write_data[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_fault    <= 1'b0;
            drop_fault     <= 1'b0;
            start_reported <= 1'b0;
        end else begin
            start_reported <= (state == STARTING) && (start_reported || timed_out);
            if (timed_out)
                start_fault <= 1'b1;
            else if (clear_start)
                start_fault <= 1'b0;
            if (dropped)
                drop_fault <= 1'b1;
            else if (clear_drop)
                drop_fault <= 1'b0;
        end
    end

    assign fault = start_fault | drop_fault;

    // Read back
    always_comb begin
        case (address)
            CONTROL: read_data = {15'd0, enable};
            TIMEOUT: read_data = timeout;
            STATUS:  read_data = {12'd0, pd, drop_fault, start_fault, ready_sync};
            default: read_data = 16'd0;
        endcase
    end

endmodule
