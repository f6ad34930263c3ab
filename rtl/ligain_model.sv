// ligain real-number model
`timescale 1ns / 1ps

module ligain_model (
    input  logic [4:0] code,
    input  logic       tst,
    output logic       cmp
);

    // Operating point, set by the bench
    real temperature = 27.0;
    real supply      = 1.8;

    // Bias: chain current per DAC unit and the DAC's fixed units, at 27 C and 1.8 V
    real unit_ma;
    real fixed_units;
    real drift_linear;
    real drift_square;
    real supply_slope;

    // Comparator: trip current at 27 C and 1.8 V, and its input offset as a current
    real trip_ma;
    real offset_ma;

    // Timing: rail and chain settling, and the comparator's decision
    real settle_ns;
    real decision_ns;

    // Stages: current share, gm at a reference current and 27 C, and its laws
    real share [2];
    real reference_ma [2];
    real gm_reference [2];
    real gm_exponent;
    real gm_temperature_exponent;

    // Shunt feedback and tuned loads at 2.45 GHz, as conductances
    real feedback_ohm [2];
    real feedback_linear;
    real feedback_square;
    real load_siemens [2];
    real load_linear;

    // Input and output matches together
    real match_db;

    logic [24:0] seen = '0;

    real target_ma;
    real chain_ma = 0.0;
    real stage_ma [2];
    real gm [2];
    real feedback [2];
    real load [2];
    real gain [2];
    real s21_db;

    // Chain current the code sets once the rail has settled
    function automatic real settled_ma(input logic [4:0] value);
        real delta;
        delta = temperature - 27.0;
        return unit_ma * (fixed_units + value)
               * (1.0 + drift_linear * delta + drift_square * delta * delta)
               * (1.0 + supply_slope * (supply - 1.8));
    endfunction

    // S21 at 2.45 GHz from the chain current and the temperature
    function automatic real gain_db(input real current_ma);
        real delta;
        real kelvin;
        delta  = temperature - 27.0;
        kelvin = (temperature + 273.15) / 300.15;
        for (int k = 0; k < 2; k++) begin
            stage_ma[k] = share[k] * current_ma;
            gm[k]       = gm_reference[k] * (stage_ma[k] / reference_ma[k]) ** gm_exponent
                          * kelvin ** (-gm_temperature_exponent);
            feedback[k] = 1.0 / (feedback_ohm[k] * (1.0 + feedback_linear * delta + feedback_square * delta * delta));
            load[k]     = load_siemens[k] * (1.0 + load_linear * delta);
        end

        // Stage 2 into its load, then stage 1 into its load and stage 2's Miller input
        gain[1] = (gm[1] - feedback[1]) / (load[1] + feedback[1]);
        gain[0] = (gm[0] - feedback[0]) / (load[0] + feedback[0] + feedback[1] * (1.0 + gain[1]));
        return match_db + 20.0 * $log10(gain[0] * gain[1]);
    endfunction

    // Follow the code with the rail's first-order settling
    always begin
        #1;
        target_ma = settled_ma(code);
        if (settle_ns > 0.0) chain_ma = target_ma + (chain_ma - target_ma) * $exp(-1.0 / settle_ns);
        else                 chain_ma = target_ma;
    end

    // Compare with the trip point, held low while off
    always begin
        #1;
        cmp <= #(decision_ns) tst && (chain_ma > trip_ma + offset_ma);
    end

    // Read parameters as lines of name and value
    // Lines that begin with # are titles and are skipped. A line with anything after its value stops
    // the run, so that a value with a unit is not read as a bare number.
    task automatic load_parameters(input string path);
        integer file;
        integer count;
        string  line;
        string  extra;
        logic [8*32-1:0] name;
        real    value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ligain_model: can't open %s", path);
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#" || $sscanf(line, "%s", extra) != 1) continue;
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count == 2) set_parameter(name, value);
            else $fatal(1, "ligain_model: unparsed line in %s: %s", path, line);
        end
        $fclose(file);
    endtask

    task automatic set_parameter(input logic [8*32-1:0] name, input real value);
        case (name)
            "unit_ma":                 begin unit_ma = value; seen[0] = 1'b1; end
            "fixed_units":             begin fixed_units = value; seen[1] = 1'b1; end
            "drift_linear":            begin drift_linear = value; seen[2] = 1'b1; end
            "drift_square":            begin drift_square = value; seen[3] = 1'b1; end
            "supply_slope":            begin supply_slope = value; seen[4] = 1'b1; end
            "trip_ma":                 begin trip_ma = value; seen[5] = 1'b1; end
            "offset_ma":               begin offset_ma = value; seen[6] = 1'b1; end
            "settle_ns":               begin settle_ns = value; seen[7] = 1'b1; end
            "decision_ns":             begin decision_ns = value; seen[8] = 1'b1; end
            "share1":                  begin share[0] = value; seen[9] = 1'b1; end
            "share2":                  begin share[1] = value; seen[10] = 1'b1; end
            "reference1_ma":           begin reference_ma[0] = value; seen[11] = 1'b1; end
            "reference2_ma":           begin reference_ma[1] = value; seen[12] = 1'b1; end
            "gm1_reference":           begin gm_reference[0] = value; seen[13] = 1'b1; end
            "gm2_reference":           begin gm_reference[1] = value; seen[14] = 1'b1; end
            "gm_exponent":             begin gm_exponent = value; seen[15] = 1'b1; end
            "gm_temperature_exponent": begin gm_temperature_exponent = value; seen[16] = 1'b1; end
            "feedback1_ohm":           begin feedback_ohm[0] = value; seen[17] = 1'b1; end
            "feedback2_ohm":           begin feedback_ohm[1] = value; seen[18] = 1'b1; end
            "feedback_linear":         begin feedback_linear = value; seen[19] = 1'b1; end
            "feedback_square":         begin feedback_square = value; seen[20] = 1'b1; end
            "load1_siemens":           begin load_siemens[0] = value; seen[21] = 1'b1; end
            "load2_siemens":           begin load_siemens[1] = value; seen[22] = 1'b1; end
            "load_linear":             begin load_linear = value; seen[23] = 1'b1; end
            "match_db":                begin match_db = value; seen[24] = 1'b1; end
            default: $fatal(1, "ligain_model: unknown parameter %s", name);
        endcase
    endtask

    // Stop on a parameter that no line gave
    task automatic check_parameters;
        if (seen !== '1) $fatal(1, "ligain_model: parameters missing (%b)", seen);
    endtask

endmodule
