// ligain short-wait search bench
`timescale 1ns / 1ps

module ligain_short_wait_tb;

    localparam real CLOCK_NS      = 100.0;
    localparam int  SEARCH_CLOCKS = 100;

    // A copy of the controller whose waits leave one clock between a code step and the comparator
    // level that the synchroniser passes on, far below the rail's settling. On fitted timing its
    // search must miss codes; on a model that settles at once it would still find them all.
    localparam int SHORT_SETTLE_CYCLES = 3;

    string parameters;

    logic       clk     = 1'b0;
    logic       enable  = 1'b0;
    logic       test_en = 1'b0;
    logic [4:0] trim    = 5'd16;
    wire  [4:0] code;
    wire        tst;
    wire  [4:0] trim_code;
    wire        done;
    wire        cmp;

    int checks       = 0;
    int failures     = 0;
    int missed_codes = 0;

    ligain_ctrl #(.SETTLE_CYCLES(SHORT_SETTLE_CYCLES)) ctrl (
        .clk       (clk),
        .enable    (enable),
        .test_en   (test_en),
        .trim      (trim),
        .cmp       (cmp),
        .code      (code),
        .tst       (tst),
        .trim_code (trim_code),
        .done      (done)
    );

    ligain_model model (
        .code (code),
        .tst  (tst),
        .cmp  (cmp)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Scale the DAC unit so that the trip point lies half an LSB above the given code
    task automatic set_part(input int ideal);
        model.set_parameter("unit_ma", (model.trip_ma + model.offset_ma) / (model.fixed_units + ideal + 0.5));
    endtask

    initial begin
        logic       finished;
        string      sweep_list;

        // Load the fitted set at 27 C and 1.8 V
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
        model.load_parameters(parameters);
        model.check_parameters();
        $display("short wait: SETTLE_CYCLES %0d, settle_ns %0.1f, decision_ns %0.1f",
                 SHORT_SETTLE_CYCLES, model.settle_ns, model.decision_ns);

        cycles(3);
        enable = 1'b1;
        cycles(4);

        // Sweep parts over the trim range and count the codes missed
        for (int ideal = 1; ideal <= 30; ideal++) begin
            set_part(ideal);
            cycles(1);
            test_en  = 1'b1;
            finished = 1'b0;
            for (int count = 0; count < SEARCH_CLOCKS && !finished; count++) begin
                cycles(1);
                finished = (done === 1'b1);
            end
            checks++;
            if (!finished) begin
                failures++;
                $display("FAIL at %0.0f ns: no done for part %0d", $realtime, ideal);
            end else if (trim_code !== 5'(ideal)) begin
                missed_codes++;
            end
            sweep_list = {sweep_list, $sformatf(" %0d", trim_code)};
            cycles(1);
            test_en = 1'b0;
            cycles(4);
        end
        $display("short wait codes found for parts 1 to 30:%s", sweep_list);

        $display("checks = %0d", checks);
        $display("missed_codes = %0d", missed_codes);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #5ms;
        $fatal(1, "ligain_short_wait_tb: time-out at %0.0f ns", $realtime);
    end

endmodule
