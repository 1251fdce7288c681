// enc4_tb: self-checking bench of the encoder's 4-bit mode (Icarus).
//
// (a) Every 15-bit input pattern (2^15), in ascending order, one a clock
//     cycle, with MODE4 = 1, checked after the two-cycle latency two ways:
//     - against the ideal code, whatever the rule: the value of the
//       thermometer code nearest to the input in Hamming distance, and where
//       several are equally near, the range they span. A thermometer code
//       must give its own value and a single bubble (distance 1) the middle
//       of its range exactly; the error of a double bubble (distance 2), its
//       distance from the range, is printed, not judged here;
//     - against a reference of the RTL's stated bubble rule, written another
//       way (votes counted in integers, the halves counted by position), on
//       every pattern.
// (b) Mode changes: a fixed-seed random 15-bit stream with MODE4 toggled
//     twelve times, at six phases after a rising edge (0.01 ns to 3.99 ns).
//     After each change, every code on D must be the old mode's code of its
//     sample up to some edge and the new mode's from that edge on (never a
//     mixture); the number of that rising edge, counted from the change, is
//     printed, worst over the changes (the RTL header promises the fourth at
//     most; in RTL the first flop never misses, so 3 is expected).
// (c) Reset in 4-bit mode: D = 0 in PD, and after release the first sample
//     that the synchroniser lets in comes out in 4-bit mode.
//
// CLKI is CLK and not PD, as the clock driver makes it. T changes 0.8 ns after
// each rising edge (the SR latches' ss_cold decision delay) and D is checked
// 1 ns after each rising edge.
//
// Prints, as its last lines:
//   therm_failures   thermometer codes (16) not giving their value
//   single_failures  single bubbles not giving the middle of their range
//   double_err_max   worst error of a double bubble, codes
//   double_patterns  double bubbles checked
//   rule_failures    codes unlike the stated rule's reference, every check
//   mode_failures    codes of neither mode, or no settling, after a MODE4 change
//   mode_edges_max   latest rising edge after a MODE4 change from which the code is the new mode's
//   failures         every failure above and of the reset checks
//   patterns         distinct 15-bit inputs checked in 4-bit mode

`timescale 1ns/1ps

module enc4_tb;

    localparam real TCLK    = 4.0;   // 250 MHz
    localparam real T_SR    = 0.8;   // T valid this long after the rising edge
    localparam real T_CHK   = 1.0;   // D checked this long after the rising edge
    localparam int  LATENCY = 2;     // sample at rising edge n is on D after edge n+2
    localparam int  SYNC    = 2;     // first sample taken at the 2nd rising edge after release
    localparam int  NPAT    = 32768;

    logic        CLK, PD, MODE4;
    logic        CLKI;
    logic [15:1] T;
    logic [3:0]  D;

    int failures = 0, rule_failures = 0, therm_failures = 0, single_failures = 0;
    int mode_failures = 0, double_err_max = 0, double_patterns = 0, mode_edges_max = 0;
    int therm_seen = 0;
    bit covered [0:NPAT-1];

    assign CLKI = CLK & ~PD;

    encoder dut (.CLKI(CLKI), .PD(PD), .MODE4(MODE4), .T(T), .D(D));

    initial CLK = 1'b0;
    always #(TCLK/2) CLK = ~CLK;

    // ---- reference of the stated rule, by votes and positions ----
    // Comparator j counts as 1 when at least two of j-1, j, j+1 are 1 (a 1
    // below comparator 1, a 0 above comparator 15). With three or more of
    // comparators 6..10 counting as 1 the code is 8 plus how many of 9..15
    // count; otherwise how many of 1..7 count.
    function automatic int ref4(input logic [15:1] p);
        int v [0:16];
        int one [1:15];
        int upper, code;
        v[0] = 1;
        v[16] = 0;
        for (int j = 1; j <= 15; j++) v[j] = (p[j] === 1'b1) ? 1 : 0;
        for (int j = 1; j <= 15; j++) one[j] = (v[j-1] + v[j] + v[j+1] >= 2) ? 1 : 0;
        upper = one[6] + one[7] + one[8] + one[9] + one[10];
        code = 0;
        if (upper >= 3) begin
            code = 8;
            for (int j = 9; j <= 15; j++) code += one[j];
        end else begin
            for (int j = 1; j <= 7; j++) code += one[j];
        end
        return code;
    endfunction

    // 3-bit code of the same input: the slices are the even comparators
    function automatic int ref3(input logic [15:1] p);
        int v [0:8];
        int code;
        v[0] = 1;
        v[8] = 0;
        for (int m = 1; m <= 7; m++) v[m] = (p[2*m] === 1'b1) ? 1 : 0;
        code = 0;
        for (int m = 1; m <= 7; m++) if (v[m-1] + v[m] + v[m+1] >= 2) code++;
        return code;
    endfunction

    // ---- the ideal code: thermometer codes nearest in Hamming distance ----
    // hdist: the distance; lo_n, hi_n: the smallest and largest value among the
    // nearest codes (the thermometer code of value n has ones on bits 1..n).
    task automatic nearest(input logic [15:1] p, output int hdist, output int lo_n, output int hi_n);
        int d;
        hdist = 99;
        lo_n = 0;
        hi_n = 0;
        for (int n = 0; n <= 15; n++) begin
            d = 0;
            for (int j = 1; j <= 15; j++) d += ((j <= n) != (p[j] == 1'b1)) ? 1 : 0;
            if (d < hdist) begin
                hdist = d;
                lo_n = n;
                hi_n = n;
            end else if (d == hdist) begin
                hi_n = n;
            end
        end
    endtask

    // A wrong reference would agree with a wrong design: hand-worked cases.
    task automatic check_ref(input logic [15:1] p, input int want);
        if (ref4(p) != want) begin
            $display("FAIL reference: T=%b gives %0d, hand value %0d", p, ref4(p), want);
            failures++;
        end
    endtask

    // ---- judging one code of the exhaustive run ----
    task automatic judge(input logic [15:1] p, input logic [3:0] d, input int edge_no);
        int hdist, lo_n, hi_n, err, got;
        got = d;
        if (got != ref4(p)) begin
            $display("FAIL rule, edge %0d: T=%b gives D=%0d, rule %0d", edge_no, p, got, ref4(p));
            rule_failures++;
        end
        nearest(p, hdist, lo_n, hi_n);
        if (hdist == 0) begin
            therm_seen++;
            if (got != lo_n) begin
                $display("FAIL thermometer: T=%b gives D=%0d, expected %0d", p, got, lo_n);
                therm_failures++;
            end
        end else if (hdist == 1) begin
            if (2 * got != lo_n + hi_n) begin
                $display("FAIL single bubble: T=%b gives D=%0d, nearest codes %0d..%0d", p, got, lo_n, hi_n);
                single_failures++;
            end
        end else if (hdist == 2) begin
            double_patterns++;
            err = (got < lo_n) ? lo_n - got : (got > hi_n) ? got - hi_n : 0;
            if (err > double_err_max) double_err_max = err;
        end
    endtask

    // ---- D is never unknown once PD has first reset it ----
    bit armed = 1'b0;
    always @(D) begin
        if (armed && $isunknown(D)) begin
            $display("FAIL unknown output at %0t ps: D = %b", $time, D);
            failures++;
        end
    end

    task automatic check_pd_zero(input string when);
        if (D !== 4'b0000) begin
            $display("FAIL reset (%s): D = %b in PD, expected 0000", when, D);
            failures++;
        end
    endtask

    // release PD while CLK is low; CLKI then starts at CLK's next rising edge
    task automatic release_pd();
        @(negedge CLK);
        #0.3 PD = 1'b0;
    endtask

    // ---- mode-change run: the sample taken and the code read at each edge ----
    localparam int NSTREAM = 560;
    localparam int NCHANGE = 12;
    logic [15:1] samp [0:NSTREAM-1];
    logic [3:0]  dq [0:NSTREAM-1];
    int          chg_edge [0:NCHANGE-1];
    bit          chg_to [0:NCHANGE-1];
    int          sedge, nchange;

    int m, idx, seed;

    initial begin
        for (int p = 0; p < NPAT; p++) covered[p] = 1'b0;

        check_ref(15'b000000000000000, 0);
        check_ref(15'b000000000000001, 1);
        check_ref(15'b000000001111111, 7);
        check_ref(15'b000000011111111, 8);
        check_ref(15'b111111111111111, 15);
        check_ref(15'b000000011000000, 1);   // pair at 7, 8 above code 0: lower half, c7 and c8 kept, c[10:6] has two
        check_ref(15'b000000101111111, 8);   // bubble at 8 under a one at 9: c8 filled, c9 dropped: 8
        check_ref(15'b111111110011111, 15);  // hole at 6, 7 under code 15: upper half, c[15:9] all ones
        check_ref(15'b000000000000010, 1);   // bubble at 1: filled by the virtual 1 below, 2 dropped
        check_ref(15'b100000000000000, 0);   // lone top one removed
        if (ref3(15'b000000000001111) != 2 || ref3(15'b101010101010101) != 0 || ref3(15'b010101010101010) != 7) begin
            $display("FAIL reference: ref3");
            failures++;
        end

        // ---- (c) reset from power-up, MODE4 = 1 ----
        PD = 1'b1;
        MODE4 = 1'b1;
        T = 'x;
        #(3 * TCLK);
        check_pd_zero("power-up, T unknown");
        armed = 1'b1;

        // ---- (a) all 2^15 patterns, ascending, 4-bit mode ----
        T = 15'd0;
        release_pd();
        for (m = 1; m <= SYNC + LATENCY + NPAT - 1; m++) begin
            @(posedge CLKI);
            idx = m - SYNC;
            if (idx < 0)        idx = 0;
            if (idx > NPAT - 1) idx = NPAT - 1;
            T <= #(T_SR) 15'(idx);
            #(T_CHK);
            idx = m - LATENCY - SYNC;           // the sample now on D
            if ($isunknown(D)) begin
                $display("FAIL edge %0d: D = %b is unknown", m, D);
                failures++;
            end else if (idx < 0) begin
                if (D !== 4'b0000) begin
                    $display("FAIL edge %0d: D = %b before the first sample, expected 0000", m, D);
                    failures++;
                end
            end else begin
                judge(15'(idx), D, m);
                covered[idx] = 1'b1;
            end
        end

        // ---- (c) PD mid-run, then the first sample after release in 4-bit mode ----
        PD = 1'b1;
        #(0.5);
        check_pd_zero("asserted mid-run, 0.5 ns");
        T = 'x;
        #(5 * TCLK);
        check_pd_zero("held 5 cycles, T unknown");
        T = 15'b000001111111111;                // code 10 in 4-bit mode, 5 (D = 1010) in 3-bit mode
        release_pd();
        for (m = 1; m <= SYNC + LATENCY; m++) begin
            @(posedge CLKI);
            #(T_CHK);
            if (m < SYNC + LATENCY && D !== 4'b0000) begin
                $display("FAIL wake edge %0d: D = %b before the first sample", m, D);
                failures++;
            end
            if (m == SYNC + LATENCY && D !== 4'd10) begin
                $display("FAIL wake: first sample gives D = %b, expected 1010 (4-bit mode)", D);
                failures++;
            end
        end

        // ---- (b) mode changes on a random stream ----
        // Stream edges are counted on from the wake run (edge 1 the first
        // rising edge after it); sample k is applied at edge k and is on D
        // at edge k + 2. Change i toggles MODE4 40 edges after the last one,
        // at one of six phases after a rising edge; chg_edge[i] is the
        // number of the last edge before it.
        seed = 1103515;
        for (int k = 0; k < NSTREAM; k++) samp[k] = 15'($random(seed));
        sedge = 0;
        nchange = 0;
        fork
            begin : stream
                for (int k = 1; k < NSTREAM; k++) begin
                    @(posedge CLKI);
                    sedge = k;
                    T <= #(T_SR) samp[k];
                    #(T_CHK);
                    dq[k] = D;
                end
            end
            begin : toggles
                real phase [0:5];
                phase[0] = 0.01; phase[1] = 0.5; phase[2] = 1.9; phase[3] = 2.1; phase[4] = 3.0; phase[5] = 3.99;
                for (int i = 0; i < NCHANGE; i++) begin
                    repeat (40) @(posedge CLKI);
                    #(phase[i % 6]);
                    chg_edge[i] = sedge;
                    chg_to[i] = ~MODE4;
                    MODE4 = ~MODE4;
                    nchange++;
                end
            end
        join
        // before the first change: 4-bit codes, as set at the wake run
        for (int e = LATENCY + 1; e <= chg_edge[0]; e++) begin
            if ($isunknown(dq[e]) || dq[e] != 4'(ref4(samp[e - LATENCY]))) begin
                $display("FAIL mode: stream edge %0d before any change: D = %b, expected %0d", e, dq[e], ref4(samp[e - LATENCY]));
                mode_failures++;
            end
        end
        // each change's window: from the edge after it to the next change
        for (int i = 0; i < NCHANGE; i++) begin : window
            int first, last, e_new, w_old, w_new, code;
            first = chg_edge[i] + 1;
            last = (i + 1 < NCHANGE) ? chg_edge[i + 1] : NSTREAM - 1;
            // the earliest edge from which every code is the new mode's
            e_new = last + 1;
            for (int e = last; e >= first; e--) begin
                w_new = chg_to[i] ? ref4(samp[e - LATENCY]) : 2 * ref3(samp[e - LATENCY]);
                if ($isunknown(dq[e]) || dq[e] != w_new) break;
                e_new = e;
            end
            if (e_new > last) begin
                $display("FAIL mode: change %0d never gives the new mode's code", i);
                mode_failures++;
            end else if (e_new - chg_edge[i] > mode_edges_max) begin
                mode_edges_max = e_new - chg_edge[i];
            end
            // before it, each code is one whole code of the old mode
            for (int e = first; e < e_new; e++) begin
                w_old = chg_to[i] ? 2 * ref3(samp[e - LATENCY]) : ref4(samp[e - LATENCY]);
                code = dq[e];
                if ($isunknown(dq[e]) || code != w_old) begin
                    $display("FAIL mode: change %0d, edge %0d after it: D = %b, old mode's code %0d",
                             i, e - chg_edge[i], dq[e], w_old);
                    mode_failures++;
                end
            end
        end

        failures += rule_failures + therm_failures + single_failures + mode_failures;
        if (therm_seen != 16) begin
            $display("FAIL bench: %0d thermometer codes seen, 16 expected", therm_seen);
            failures++;
        end
        if (nchange != NCHANGE) begin
            $display("FAIL bench: %0d mode changes made, %0d expected", nchange, NCHANGE);
            failures++;
        end

        begin : coverage
            int cov;
            cov = 0;
            for (int p = 0; p < NPAT; p++) cov += covered[p];
            $display("therm_failures = %0d", therm_failures);
            $display("single_failures = %0d", single_failures);
            $display("double_err_max = %0d", double_err_max);
            $display("double_patterns = %0d", double_patterns);
            $display("rule_failures = %0d", rule_failures);
            $display("mode_failures = %0d", mode_failures);
            $display("mode_edges_max = %0d", mode_edges_max);
            $display("failures = %0d", failures);
            $display("patterns = %0d", cov);
        end
        $finish;
    end

    // a bench that hangs must not look like a pass
    initial begin
        #((NPAT + 2000) * TCLK);
        $display("FAIL watchdog: bench did not finish");
        $fatal(1);
    end

endmodule
