// ligain reset bench
`timescale 1ns / 1ps

module ligain_reset_tb;

    localparam real CLOCK_NS = 100.0;
    localparam logic [4:0] TRIM = 5'b10110;

    // Both enables are low from time zero and are never given a falling edge by the bench, as
    // from a tester that holds them low at power-up. The controller copies enable through
    // always_comb, so its reset flops see the edge in simulation. That fix was put in the RTL
    // rather than here, because every bench that instantiates the controller gains from it.
    logic running_clk     = 1'b0;
    logic running_enable  = 1'b0;
    logic running_test_en = 1'b0;
    logic stopped_clk     = 1'b0;
    logic stopped_enable  = 1'b0;
    logic clock_on        = 1'b1;
    logic [4:0] trim      = TRIM;
    logic cmp             = 1'b0;

    wire [4:0] running_code;
    wire       running_tst;
    wire [4:0] running_trim_code;
    wire       running_done;
    wire [4:0] stopped_code;
    wire       stopped_tst;
    wire [4:0] stopped_trim_code;
    wire       stopped_done;

    int unknown_outputs = 0;
    int failures        = 0;
    int checks          = 0;

    ligain_ctrl running (
        .clk       (running_clk),
        .enable    (running_enable),
        .test_en   (running_test_en),
        .trim      (trim),
        .cmp       (cmp),
        .code      (running_code),
        .tst       (running_tst),
        .trim_code (running_trim_code),
        .done      (running_done)
    );

    ligain_ctrl stopped (
        .clk       (stopped_clk),
        .enable    (stopped_enable),
        .test_en   (1'b0),
        .trim      (trim),
        .cmp       (cmp),
        .code      (stopped_code),
        .tst       (stopped_tst),
        .trim_code (stopped_trim_code),
        .done      (stopped_done)
    );

    always #(CLOCK_NS / 2) if (clock_on || running_clk) running_clk = ~running_clk;

    // Count the bits of a value that are neither 0 nor 1
    function automatic int unknown_bits(input logic [11:0] value);
        int count;
        count = 0;
        for (int position = 0; position < 12; position++)
            if (value[position] !== 1'b0 && value[position] !== 1'b1) count++;
        return count;
    endfunction

    // Check one controller's outputs against their expected values
    task automatic check(input string name, input logic [4:0] code, input logic tst,
                         input logic [4:0] trim_code, input logic done,
                         input logic [4:0] expected_code, input logic [4:0] expected_trim_code,
                         input logic expected_done);
        int unknown;
        unknown = unknown_bits({code, tst, trim_code, done});
        unknown_outputs += unknown;
        checks++;
        $display("%s: code=%b tst=%b trim_code=%b done=%b", name, code, tst, trim_code, done);
        if (unknown != 0 || code !== expected_code || tst !== 1'b0 || trim_code !== expected_trim_code
            || done !== expected_done) begin
            failures++;
            $display("FAIL at %0.0f ns: %s, expected code=%b tst=0 trim_code=%b done=%b", $realtime, name,
                     expected_code, expected_trim_code, expected_done);
        end
    endtask

    task automatic check_both(input string phase);
        check({"clock running, ", phase}, running_code, running_tst, running_trim_code, running_done,
              TRIM, 5'd0, 1'b0);
        check({"clock stopped, ", phase}, stopped_code, stopped_tst, stopped_trim_code, stopped_done,
              TRIM, 5'd0, 1'b0);
    endtask

    initial begin
        // Hold reset from time zero
        #275;
        check_both("enable low from time zero");

        // Leave reset in normal mode
        running_enable = 1'b1;
        stopped_enable = 1'b1;
        #400;
        check_both("enable high, test mode off");

        // Run a search to code 31, with the comparator held low
        running_test_en = 1'b1;
        #8000;
        running_test_en = 1'b0;
        #500;
        check("clock running, after a search", running_code, running_tst, running_trim_code, running_done,
              TRIM, 5'd31, 1'b0);

        // Stop the clock, then reset and leave reset without it
        clock_on = 1'b0;
        #300;
        running_enable = 1'b0;
        #300;
        check("clock stopped after a search, enable low", running_code, running_tst, running_trim_code,
              running_done, TRIM, 5'd0, 1'b0);
        running_enable = 1'b1;
        #300;
        check("clock stopped after a search, enable high", running_code, running_tst, running_trim_code,
              running_done, TRIM, 5'd0, 1'b0);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
