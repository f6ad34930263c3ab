// ligain model trim and temperature sweep
`timescale 1ns / 1ps

module ligain_model_tb;

    localparam real CLOCK_NS = 100.0;

    logic       clk     = 1'b0;
    logic       enable  = 1'b1;
    logic       test_en = 1'b0;
    logic [4:0] trim    = 5'b00000;
    wire  [4:0] code;
    wire        tst;
    wire  [4:0] trim_code;
    wire        done;
    wire        cmp;

    string parameters;
    real   supply;
    real   s21;
    int    sweep;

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

    initial begin
        if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE");
        if (!$value$plusargs("supply=%f", supply)) $fatal(1, "no +supply=VOLTS");
        model.load_parameters(parameters);
        model.check_parameters();

        // Trim at 27 C and 1.8 V, as the tester does
        model.temperature = 27.0;
        model.supply      = 1.8;
        repeat (4) @(negedge clk);
        test_en = 1'b1;
        fork
            wait (done === 1'b1);
            begin
                #20000;
                $fatal(1, "no done 20 us after test_en");
            end
        join_any
        disable fork;
        $display("trim_code = %0d", trim_code);

        // Program the code and sweep the temperature at the corner's supply
        trim    = trim_code;
        test_en = 1'b0;
        repeat (2) @(negedge clk);
        $display("trim_current_ma = %.6f", model.chain_ma);
        model.supply = supply;
        for (sweep = -40; sweep <= 125; sweep += 5) begin
            model.temperature = sweep;
            s21 = model.gain_db(model.settled_ma(code));
            $display("sweep %0d %.6f %.6f", sweep, model.settled_ma(code), s21);
        end
        $finish;
    end

endmodule
