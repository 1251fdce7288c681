// enc_tb: self-checking bench of the encoder (Icarus).
//
// The encoder runs in 3-bit mode (MODE4 = 0): the seven slices drive the even
// inputs, T[2m] = pattern bit m, and the odd inputs (the 4-bit mode's
// interpolating and end latches) carry fixed-seed random bits, which must not
// change the code. D[3:1] is the 3-bit code and D0 must be 0.
//
// (a) Every 7-bit input pattern, thermometer codes and bubbles alike, in
//     ascending and then descending order, one a clock cycle, checked against
//     an independent reference after the two-cycle latency.
// (b) Reset: D must be exactly 0 (not x) in PD, asserted both from power-up
//     with unknown T and in the middle of a run; after each PD release, with
//     CLKI running, D must be known at every check and equal to 0 until the
//     first sample that the synchroniser lets in.
//
// The reset test fails on any unknown output: in PD, D is compared with
// !== 4'b0000 (x or z is a mismatch); after each release, every check tests
// $isunknown(D) before its value; and from the first reset on, a monitor
// flags D the moment it holds an x or z bit, between checks too.
//
// CLKI is made here as the clock driver makes it, CLK and not PD, so it sits
// low in PD and its first rising edge after release comes from CLK. T changes
// 0.8 ns after each rising edge (the SR latches' ss_cold decision delay) and D
// is checked 1 ns after each rising edge.
//
// Prints "failures = N" and "patterns = N" as its last two lines; patterns is
// the number of distinct 7-bit inputs that were checked at D.

`timescale 1ns/1ps

module enc_tb;

    localparam real TCLK     = 4.0;   // 250 MHz
    localparam real T_SR     = 0.8;   // T valid this long after the rising edge
    localparam real T_CHK    = 1.0;   // D checked this long after the rising edge
    localparam int  LATENCY  = 2;     // sample at rising edge n is on D after edge n+2
    localparam int  SYNC     = 2;     // first sample taken at the 2nd rising edge after release
    localparam int  NMAX     = 512;

    logic        CLK, PD;
    logic        CLKI;
    logic [7:1]  T;            // the seven slices' decisions
    logic [15:1] TE;           // the encoder's inputs: T on the even bits, random odd bits
    logic [3:0]  D;
    int          oseed = 7031;

    int failures = 0;
    int checks   = 0;
    bit covered [0:127];

    assign CLKI = CLK & ~PD;

    encoder dut (.CLKI(CLKI), .PD(PD), .MODE4(1'b0), .T(TE), .D(D));

    // odd inputs: a new fixed-seed random value at every change of T, unknown
    // while T is unknown
    always @(T) begin
        for (int m = 1; m <= 7; m++) TE[2*m] = T[m];
        for (int m = 0; m <= 7; m++) TE[2*m+1] = $isunknown(T) ? 1'bx : 1'($random(oseed));
    end

    initial CLK = 1'b0;
    always #(TCLK/2) CLK = ~CLK;

    // ---- reference: the bubble rule and the count, stated plainly ----
    // A comparator output counts as 1 when at least two of itself and its two
    // neighbours are 1; below comparator 1 sits a virtual 1, above comparator 7
    // a virtual 0. The code is how many comparators count as 1.
    function automatic int ref_code(input logic [7:1] p);
        int bit_of [0:8];
        int votes, code;
        bit_of[0] = 1;
        bit_of[8] = 0;
        for (int k = 1; k <= 7; k++) bit_of[k] = (p[k] === 1'b1) ? 1 : 0;
        code = 0;
        for (int k = 1; k <= 7; k++) begin
            votes = bit_of[k-1] + bit_of[k] + bit_of[k+1];
            if (votes >= 2) code = code + 1;
        end
        return code;
    endfunction

    // Sanity of the reference itself on a few hand-worked cases; a wrong
    // reference would otherwise agree with a wrong design.
    task automatic check_ref(input logic [7:1] p, input int want);
        if (ref_code(p) != want) begin
            $display("FAIL reference: T=%b gives %0d, hand value %0d", p, ref_code(p), want);
            failures++;
        end
    endtask

    // ---- one segment: release PD, apply stim[0..n-1] from rising edge SYNC on ----
    // Edges are counted from the first rising CLKI edge after release (edge 1).
    // The sample at edge SYNC is the first to enter the pipeline, so stim[i] is
    // applied at edge SYNC+i and is on D after edge SYNC+i+LATENCY. Before it,
    // T holds stim[0] (a sample that must not appear) and D must stay 0.
    logic [7:1] stim [0:NMAX-1];

    task automatic run_segment(input int n, input string name);
        int m, want, idx;
        // release PD while CLK is low; CLKI then starts at CLK's next rising edge
        @(negedge CLK);
        #0.3 PD = 1'b0;
        for (m = 1; m <= SYNC + LATENCY + n - 1; m++) begin
            @(posedge CLKI);
            idx = m - SYNC;
            if (idx < 0)     idx = 0;
            if (idx > n - 1) idx = n - 1;
            T <= #(T_SR) stim[idx];
            #(T_CHK);
            checks++;
            idx = m - LATENCY - SYNC;           // index of the sample now on D
            want = (idx >= 0) ? ref_code(stim[idx]) : 0;
            if ($isunknown(D)) begin
                $display("FAIL %s edge %0d: D = %b is unknown", name, m, D);
                failures++;
            end else if (D != {want[2:0], 1'b0}) begin
                if (idx >= 0)
                    $display("FAIL %s edge %0d: T=%b gives D=%b, expected %b0", name, m, stim[idx], D, want[2:0]);
                else
                    $display("FAIL %s edge %0d: D=%b before the first sample, expected 0000", name, m, D);
                failures++;
            end else if (idx >= 0) begin
                covered[stim[idx]] = 1'b1;
            end
        end
    endtask

    // ---- D is never unknown once PD has first reset it, at any time ----
    bit armed = 1'b0;
    always @(D) begin
        if (armed && $isunknown(D)) begin
            $display("FAIL unknown output at %0t ps: D = %b", $time, D);
            failures++;
        end
    end

    task automatic check_pd_zero(input string when);
        checks++;
        if (D !== 4'b0000) begin
            $display("FAIL reset (%s): D = %b in PD, expected 0000", when, D);
            failures++;
        end
    endtask

    int n, cov, seed;

    initial begin
        for (int p = 0; p < 128; p++) covered[p] = 1'b0;

        check_ref(7'b0000000, 0);
        check_ref(7'b0000001, 1);
        check_ref(7'b0001111, 4);
        check_ref(7'b1111111, 7);
        check_ref(7'b0001011, 3);   // bubble at T3 filled, T4 above it dropped: 3
        check_ref(7'b0100011, 2);   // isolated one at T6 removed: 2
        check_ref(7'b0000010, 1);   // bubble at T1 filled by the virtual 1 below, T2 dropped: 1
        check_ref(7'b0000100, 0);   // lone one at T3 removed: 0
        check_ref(7'b1000000, 0);   // lone top one: removed
        check_ref(7'b1111110, 7);   // missing bottom one: filled by the virtual 1 below

        // ---- reset from power-up: unknown T, CLKI held low by PD ----
        PD = 1'b1;
        T  = 'x;
        #(3 * TCLK);
        check_pd_zero("power-up, T unknown");
        armed = 1'b1;

        // ---- (a) all 128 patterns, ascending then descending ----
        n = 0;
        for (int p = 0; p < 128; p++) stim[n++] = p[6:0];
        for (int p = 127; p >= 0; p--) stim[n++] = p[6:0];
        run_segment(n, "sweep");

        // ---- (b) PD in the middle of a run, with D nonzero ----
        @(posedge CLKI);
        T <= #(T_SR) 7'b1111111;
        repeat (3) @(posedge CLKI);
        #(1.5);
        if (D === 4'b0000) begin
            $display("FAIL reset test setup: D is 0 before PD, the test proves nothing");
            failures++;
        end
        PD = 1'b1;
        #(0.5);                      // asynchronous: no clock edge follows PD
        check_pd_zero("asserted mid-run, 0.5 ns");
        T = 'x;                      // slices unknown while powered down
        #(5 * TCLK);
        check_pd_zero("held 5 cycles, T unknown");

        // ---- wake-up again into a fixed-seed random run ----
        seed = 20240611;
        n = 0;
        for (int i = 0; i < 64; i++) stim[n++] = $random(seed);   // 7 low bits
        run_segment(n, "wake");

        cov = 0;
        for (int p = 0; p < 128; p++) cov += covered[p];

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("patterns = %0d", cov);
        $finish;
    end

    // a bench that hangs must not look like a pass
    initial begin
        #(10000 * TCLK);
        $display("FAIL watchdog: bench did not finish");
        $fatal(1);
    end

endmodule
