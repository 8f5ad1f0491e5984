// ============================================================================
// gw_sequencer.sv    Wake-up sequencer and offset trim search
// ============================================================================
`timescale 1ns/1ps

module gw_sequencer #(
    parameter int BIAS_CYCLES   = 16,
    parameter int WAIT_CYCLES   = 6,
    parameter int SETTLE_CYCLES = 6,
    parameter int READY_CYCLES  = 4
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       comp,
    output logic [5:0] code,
    output logic       bypass,
    output logic       strobe,
    output logic       ready
);

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------
    logic [1:0] release_sync;
    logic       reset;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) release_sync <= 2'b11;
        else    release_sync <= {release_sync[0], 1'b0};
    end

    assign reset = release_sync[1];

    // ------------------------------------------------------------------------
    // Search state machine
    // ------------------------------------------------------------------------
    typedef enum logic [2:0] {
        BIAS_WAIT,
        TRIAL_WAIT,
        STROBE,
        DECIDE,
        SETTLE,
        FINAL_WAIT,
        DONE
    } state_t;

    localparam int COUNT_BITS = 5;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            bit_index;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state     <= BIAS_WAIT;
            count     <= '0;
            bit_index <= 3'd5;
            code      <= 6'd32;
            bypass    <= 1'b1;
            strobe    <= 1'b0;
            ready     <= 1'b0;
        end else begin
            count <= count + 1'b1;

            case (state)
                BIAS_WAIT:
                    if (count == BIAS_CYCLES - 1) begin
                        state <= TRIAL_WAIT;
                        count <= '0;
                    end

                // Code 32 is already the first trial when this state is entered
                TRIAL_WAIT:
                    if (count == WAIT_CYCLES - 1) begin
                        state  <= STROBE;
                        strobe <= 1'b1;
                    end

                STROBE: begin
                    state  <= DECIDE;
                    strobe <= 1'b0;
                end

                // A high comp means OUTP is still above OUTN, so the bit stays.
                // An unresolved comp (X or Z) takes the else branch and clears
                // the bit, so the code never goes unknown.
                DECIDE: begin
                    if (comp) code[bit_index] <= 1'b1;
                    else      code[bit_index] <= 1'b0;
                    count <= '0;
                    if (bit_index == 3'd0) begin
                        state <= SETTLE;
                    end else begin
                        code[bit_index - 1'b1] <= 1'b1;
                        bit_index              <= bit_index - 1'b1;
                        state                  <= TRIAL_WAIT;
                    end
                end

                SETTLE:
                    if (count == SETTLE_CYCLES - 1) begin
                        state  <= FINAL_WAIT;
                        count  <= '0;
                        bypass <= 1'b0;
                    end

                FINAL_WAIT:
                    if (count == READY_CYCLES - 1) begin
                        state <= DONE;
                        ready <= 1'b1;
                    end

                default:
                    count <= count;
            endcase
        end
    end

endmodule
