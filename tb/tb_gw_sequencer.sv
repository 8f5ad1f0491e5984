// ============================================================================
// tb_gw_sequencer.sv    Self-checking search bench with a comparator model
// ============================================================================
`timescale 1ns/1ps

module tb_gw_sequencer;

    localparam real PERIOD_NS  = 10.0;
    localparam int  LSB_UV     = 800;
    localparam int  READY_EDGE = 75;
    localparam int  BYPASS_EDGE = 71;
    localparam int  STROBE_EDGE = 23;
    localparam int  BIT_CYCLES = 8;

    logic       clk = 1'b0;
    logic       pd  = 1'b0;
    logic       comp;
    logic [5:0] code;
    logic       bypass, strobe, ready;

    int failures = 0;
    int offset_uv;

    gw_sequencer dut (
        .clk(clk), .pd(pd), .comp(comp),
        .code(code), .bypass(bypass), .strobe(strobe), .ready(ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Comparator and trim model
    // ------------------------------------------------------------------------
    function automatic int residual_uv(input int offset, input int trial);
        return offset - (trial - 32) * LSB_UV;
    endfunction

    // The latch decides 2 ns after the strobe edge and holds until the next
    // one. It starts unknown, so an early look at comp shows up as X.
    logic decision;

    initial comp = 1'bx;
    always @(posedge strobe) begin
        decision = residual_uv(offset_uv, code) > 0;
        #2 comp = decision;
    end

    function automatic int expected_code(input int offset);
        int best = 0;
        for (int trial = 0; trial < 64; trial++)
            if (residual_uv(offset, trial) > 0) best = trial;
        return best;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %0.1f ns: %s", $realtime, message);
        end
    endtask

    task automatic check_power_down(input string when);
        check(code === 6'd32, $sformatf("%s: code %0d, expected 32", when, code));
        check(bypass === 1'b1, $sformatf("%s: bypass %b, expected 1", when, bypass));
        check(strobe === 1'b0, $sformatf("%s: strobe %b, expected 0", when, strobe));
        check(ready === 1'b0, $sformatf("%s: ready %b, expected 0", when, ready));
    endtask

    // ------------------------------------------------------------------------
    // Edge recorders
    // ------------------------------------------------------------------------
    realtime strobe_at [0:7];
    int      strobe_count;
    realtime ready_at, bypass_at;

    always @(posedge strobe) begin
        if (strobe_count < 8) strobe_at[strobe_count] = $realtime;
        strobe_count++;
    end
    always @(negedge bypass) bypass_at = $realtime;
    always @(posedge ready)  ready_at  = $realtime;

    // Release PD 3 ns after a rising edge and time every output from the
    // next rising edge.
    task automatic run_search(input int offset);
        realtime    first_edge;
        logic [5:0] expected;

        offset_uv = offset;
        expected  = expected_code(offset);
        comp      = 1'bx;

        pd = 1'b1;
        repeat (3) @(posedge clk);
        check_power_down($sformatf("offset %0d uV, power-down", offset));

        strobe_count = 0;
        ready_at     = 0;
        bypass_at    = 0;
        #3 pd = 1'b0;
        @(posedge clk);
        first_edge = $realtime;

        repeat (READY_EDGE + 2) @(posedge clk);

        check(code === expected,
              $sformatf("offset %0d uV: final code %0d, expected %0d", offset, code, expected));
        check(ready === 1'b1 && ready_at == first_edge + READY_EDGE * PERIOD_NS,
              $sformatf("offset %0d uV: ready at %0.1f ns after release edge, expected %0.1f",
                        offset, ready_at - first_edge, READY_EDGE * PERIOD_NS));
        check(bypass === 1'b0 && bypass_at == first_edge + BYPASS_EDGE * PERIOD_NS,
              $sformatf("offset %0d uV: bypass low at %0.1f ns after release edge, expected %0.1f",
                        offset, bypass_at - first_edge, BYPASS_EDGE * PERIOD_NS));
        check(strobe_count == 6,
              $sformatf("offset %0d uV: %0d strobes, expected 6", offset, strobe_count));
        for (int i = 0; i < 6 && i < strobe_count; i++)
            check(strobe_at[i] == first_edge + (STROBE_EDGE + BIT_CYCLES * i) * PERIOD_NS,
                  $sformatf("offset %0d uV: strobe %0d at %0.1f ns after release edge",
                            offset, i, strobe_at[i] - first_edge));

        // Outputs must hold once the search is done
        repeat (20) @(posedge clk);
        check(code === expected && ready === 1'b1 && bypass === 1'b0 && strobe_count == 6,
              $sformatf("offset %0d uV: outputs moved after ready", offset));

        $display("offset %6d uV  code %2d  expected %2d  ready %0.0f ns", offset, code,
                 expected, ready_at - first_edge);
    endtask

    // Assert PD in the middle of a search and check the asynchronous return
    task automatic abort_search;
        offset_uv = 5000;
        pd = 1'b1;
        repeat (2) @(posedge clk);
        pd = 1'b0;
        repeat (40) @(posedge clk);
        check(ready === 1'b0 && bypass === 1'b1 && code !== 6'd32, "abort: search not under way");
        #2 pd = 1'b1;
        #0.1;
        check_power_down("abort, 0.1 ns after PD");
        repeat (3) @(posedge clk);
        check_power_down("abort, 3 cycles after PD");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        offset_uv = 0;
        #0.5 pd = 1'b1;
        #0.5 check_power_down("start");

        run_search(10000);
        run_search(-10000);
        run_search(0);
        run_search(400);
        run_search(-400);
        run_search(2500);
        run_search(30000);
        run_search(-30000);
        abort_search();
        run_search(-7300);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100us;
        $display("FAIL watchdog expired");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
