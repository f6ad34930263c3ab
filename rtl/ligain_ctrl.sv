// ligain trim control
`timescale 1ns / 1ps

module ligain_ctrl #(
    parameter int START_CYCLES  = 12,
    parameter int SETTLE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       enable,
    input  logic       test_en,
    input  logic [4:0] trim,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       tst,
    output logic [4:0] trim_code,
    output logic       done
);

    typedef enum logic [1:0] {IDLE, START, SETTLE, FINISHED} state_t;

    localparam int COUNT_BITS = $clog2(START_CYCLES > SETTLE_CYCLES ? START_CYCLES : SETTLE_CYCLES) + 1;

    logic                  enable_reset;
    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic [1:0]            test_sync;
    logic                  test_seen;
    logic [1:0]            cmp_sync;
    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            bit_index;
    logic [4:0]            search;
    logic [4:0]            decided;

    // Mode and code mux
    // The mux is combinational so that a DC operating point sees the static trim code.
    assign tst  = enable & test_en;
    assign code = tst ? search : trim;

    // Copy enable for the reset flops
    // An enable that is low from time zero gives the flops no falling edge in simulation, and with
    // the clock stopped their outputs would stay unknown. always_comb runs once at time zero after
    // every always procedure has started (IEEE Standard for SystemVerilog, section 9.2.2.2), so the
    // copy gives them that edge. It synthesises to a wire.
    always_comb enable_reset = enable;

    // Release reset on the clock
    always_ff @(posedge clk or negedge enable_reset) begin
        if (!enable_reset) reset_sync <= 2'b00;
        else               reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronise test_en and cmp
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_sync <= 2'b00;
            cmp_sync  <= 2'b00;
            test_seen <= 1'b0;
        end else begin
            test_sync <= {test_sync[0], test_en};
            cmp_sync  <= {cmp_sync[0], cmp};
            test_seen <= test_sync[1];
        end
    end

    // Drop the bit under test when the chain current is above the trip point
    assign decided = search & ~({4'b0000, cmp_sync[1]} << bit_index);

    // Search sequence
    // The synchroniser delays cmp by two clocks, so the rail gets SETTLE_CYCLES - 2 clocks
    // to settle before the comparator level that is sampled.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_index <= 3'd4;
            search    <= 5'b00000;
            trim_code <= 5'b00000;
            done      <= 1'b0;
        end else if (!test_sync[1]) begin
            state  <= IDLE;
            search <= 5'b00000;
            done   <= 1'b0;
        end else if (!test_seen) begin
            state     <= START;
            count     <= COUNT_BITS'(START_CYCLES - 1);
            bit_index <= 3'd4;
            search    <= 5'b00000;
            done      <= 1'b0;
        end else begin
            case (state)
                START: begin
                    if (count == '0) begin
                        state     <= SETTLE;
                        count     <= COUNT_BITS'(SETTLE_CYCLES - 1);
                        search[4] <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                SETTLE: begin
                    if (count != '0) begin
                        count <= count - 1'b1;
                    end else if (bit_index == 3'd0) begin
                        state     <= FINISHED;
                        search    <= decided;
                        trim_code <= decided;
                        done      <= 1'b1;
                    end else begin
                        count     <= COUNT_BITS'(SETTLE_CYCLES - 1);
                        bit_index <= bit_index - 1'b1;
                        search    <= decided | (5'b00001 << (bit_index - 1'b1));
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
