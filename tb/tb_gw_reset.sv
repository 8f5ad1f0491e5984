// ============================================================================
// tb_gw_reset.sv    Unknown-output check after asynchronous reset
// ============================================================================
`timescale 1ns/1ps

module tb_gw_reset;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       pd = 1'b0;
    logic       comp = 1'b0;
    logic [5:0] code;
    logic       bypass, strobe, ready;

    int unknowns = 0;
    int seed     = 7;

    gw_sequencer dut (
        .clk(clk), .pd(pd), .comp(comp),
        .code(code), .bypass(bypass), .strobe(strobe), .ready(ready)
    );

    always #5 if (clock_on) clk = ~clk;

    task automatic sample(input string when);
        if ((^{code, bypass, strobe, ready}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN %0.1f ns (%s): code %b bypass %b strobe %b ready %b",
                     $realtime, when, code, bypass, strobe, ready);
        end
    endtask

    // Reset with the clock stopped, so only the asynchronous path can
    // clear the registers, then run two searches on a random comp.
    initial begin
        #3 pd = 1'b1;
        #1 sample("PD without clock");

        clock_on = 1'b1;
        repeat (4) begin
            @(negedge clk);
            sample("PD with clock");
        end

        repeat (2) begin
            pd = 1'b0;
            repeat (90) begin
                @(negedge clk);
                comp = $urandom(seed) % 2;
                seed++;
                sample("search");
            end
            pd = 1'b1;
            #1 sample("PD again");
            repeat (3) @(negedge clk);
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
