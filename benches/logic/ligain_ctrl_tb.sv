// ligain trim search bench
`timescale 1ns / 1ps

module ligain_ctrl_tb;

    localparam real CLOCK_NS      = 100.0;
    localparam int  SEARCH_CLOCKS = 100;

    // The model runs on a fitted parameter set of one corner, given as +parameters=FILE. Each part
    // of the sweep rescales unit_ma only, so the fitted offset, settling and decision delay stay as
    // fitted. A run can set another settling time constant with +settle_ns=VALUE to probe the
    // search's margin.
    string parameters;
    real   settle_ns;

    logic       clk     = 1'b0;
    logic       enable  = 1'b0;
    logic       test_en = 1'b0;
    logic [4:0] trim    = 5'b00000;
    wire  [4:0] code;
    wire        tst;
    wire  [4:0] trim_code;
    wire        done;
    wire        cmp;

    int failures = 0;
    int checks   = 0;

    // Parts of the abort cases, and trim values of normal mode
    int abort_parts [6] = '{21, 9, 26, 5, 18, 12};
    int trim_values [7] = '{0, 31, 1, 10, 16, 21, 30};

    ligain_ctrl ctrl (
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

    // Count and report one check
    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0.0f ns: %s (code=%b tst=%b trim_code=%b done=%b)",
                     $realtime, message, code, tst, trim_code, done);
        end
    endtask

    // Apply pins on the falling edge, half a clock from the controller's sampling edge
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Scale the DAC unit so that the trip point lies half an LSB above the given code
    task automatic set_part(input int ideal);
        model.set_parameter("unit_ma", (model.trip_ma + model.offset_ma) / (model.fixed_units + ideal + 0.5));
    endtask

    // Find the largest code whose settled chain current lies at or below the trip point
    function automatic int ideal_code();
        int best;
        best = -1;
        for (int value = 0; value < 32; value++)
            if (model.settled_ma(5'(value)) <= model.trip_ma + model.offset_ma) best = value;
        return best;
    endfunction

    // Find the bit under test, the lowest set bit of the trial code
    function automatic int bit_under_test(input logic [4:0] value);
        for (int position = 0; position < 5; position++)
            if (value[position] === 1'b1) return position;
        return -1;
    endfunction

    task automatic start_search;
        cycles(1);
        test_en = 1'b1;
    endtask

    // Wait for done and read trim_code, with a time-out
    task automatic wait_done(output logic [4:0] found);
        logic finished;
        finished = 1'b0;
        for (int count = 0; count < SEARCH_CLOCKS && !finished; count++) begin
            cycles(1);
            finished = (done === 1'b1);
        end
        found = trim_code;
        check(finished, "done high within the search's time");
        check(code === trim_code, "DAC code equal to trim_code at done");
    endtask

    task automatic end_search;
        cycles(1);
        test_en = 1'b0;
        cycles(4);
    endtask

    task automatic search(output logic [4:0] found);
        start_search();
        wait_done(found);
        end_search();
    endtask

    // Wait until the given bit is under test, with a time-out
    task automatic wait_for_bit(input int position);
        logic reached;
        reached = 1'b0;
        for (int count = 0; count < SEARCH_CLOCKS && !reached; count++) begin
            cycles(1);
            reached = (tst === 1'b1 && done === 1'b0 && bit_under_test(code) == position);
        end
        check(reached, $sformatf("bit %0d under test", position));
    endtask

    initial begin
        logic [4:0] found;
        logic [4:0] reference;
        logic [4:0] completed;
        string      sweep_list;

        // Load the fitted set at 27 C and 1.8 V, where the search runs
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
        model.load_parameters(parameters);
        model.check_parameters();
        if ($value$plusargs("settle_ns=%f", settle_ns)) model.set_parameter("settle_ns", settle_ns);
        $display("model: %s, trip %0.4f mA, offset %0.4f mA, settle_ns %0.1f, decision_ns %0.1f",
                 parameters, model.trip_ma, model.offset_ma, model.settle_ns, model.decision_ns);

        // Power up in normal mode
        cycles(3);
        enable = 1'b1;
        cycles(4);

        // Pass the trim pins to the DAC in normal mode
        $display("normal mode: trim pins to the DAC code");
        foreach (trim_values[index]) begin
            trim = 5'(trim_values[index]);
            cycles(2);
            check(code === trim, $sformatf("code follows trim %0d", trim_values[index]));
            check(tst === 1'b0, "tst low in normal mode");
        end

        // Sweep parts over the trim range
        $display("offset sweep: ideal codes 1 to 30");
        trim = 5'd16;
        for (int ideal = 1; ideal <= 30; ideal++) begin
            set_part(ideal);
            check(ideal_code() == ideal, $sformatf("stimulus puts the ideal code at %0d", ideal));
            search(found);
            sweep_list = {sweep_list, $sformatf(" %0d", found)};
            check(found === 5'(ideal), $sformatf("search finds code %0d", ideal));
            $display("  ideal %2d, unit %0.4f mA, found %0d", ideal, model.unit_ma, found);
        end
        $display("offset sweep codes found:%s", sweep_list);

        // Force the comparator high, then low
        $display("comparator stuck high");
        set_part(16);
        force cmp = 1'b1;
        search(found);
        check(found === 5'd0, "stuck-high comparator ends on code 0");
        release cmp;
        $display("  found %0d", found);

        $display("comparator stuck low");
        force cmp = 1'b0;
        search(found);
        check(found === 5'd31, "stuck-low comparator ends on code 31");
        release cmp;
        $display("  found %0d", found);

        // Drop test_en during the start wait and at each bit
        trim = 5'd13;
        foreach (abort_parts[index]) begin
            int position;
            position = 5 - index;
            set_part(abort_parts[index]);
            search(completed);
            check(completed === 5'(abort_parts[index]), $sformatf("search before the abort finds %0d", abort_parts[index]));

            set_part(31 - abort_parts[index]);
            start_search();
            if (position == 5) begin
                $display("test_en dropped in the start wait, after a search that found %0d", completed);
                cycles(6);
                check(code === 5'd0 && done === 1'b0, "still in the start wait");
            end else begin
                $display("test_en dropped at bit %0d, after a search that found %0d", position, completed);
                wait_for_bit(position);
                cycles(4);
            end
            test_en = 1'b0;

            cycles(5);
            check(done === 1'b0, "done low after the abort");
            check(tst === 1'b0, "tst low after the abort");
            check(code === trim, "DAC code back on the trim pins after the abort");
            check(trim_code === completed, "trim_code keeps the last completed search after the abort");

            cycles(SEARCH_CLOCKS);
            check(done === 1'b0, "done still low long after the abort");
            check(trim_code === completed, "trim_code still kept long after the abort");
        end

        // Search the part undisturbed for the enable cases
        set_part(19);
        search(reference);
        check(reference === 5'd19, "undisturbed search finds 19");

        // Drop enable at bit 2 and raise it again with test_en held high
        $display("enable dropped at bit 2, test_en held high");
        start_search();
        wait_for_bit(2);
        cycles(4);
        enable = 1'b0;
        cycles(5);
        check(done === 1'b0 && tst === 1'b0 && code === trim, "reset while enable is low");
        enable = 1'b1;
        wait_done(found);
        check(found === reference, "restart with test_en held finds the undisturbed code");
        end_search();
        $display("  found %0d, undisturbed %0d", found, reference);

        // Drop enable at bit 3, then test_en, and raise them again in turn
        $display("enable dropped at bit 3, then test_en");
        start_search();
        wait_for_bit(3);
        cycles(4);
        enable = 1'b0;
        cycles(3);
        test_en = 1'b0;
        cycles(5);
        check(done === 1'b0 && tst === 1'b0 && code === trim, "reset while enable is low");
        enable = 1'b1;
        cycles(4);
        search(found);
        check(found === reference, "restart after enable and test_en finds the undisturbed code");
        $display("  found %0d, undisturbed %0d", found, reference);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #5ms;
        $fatal(1, "ligain_ctrl_tb: time-out at %0.0f ns", $realtime);
    end

endmodule
