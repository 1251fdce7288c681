// encoder: bubble-correcting thermometer-to-binary encoder of bukflash, 3-bit and 4-bit modes.
//
// T[15:1] comes from the comparators' SR latches: T[j] = 1 when the input lies
// above threshold j (4-bit thresholds (j - 8) x 50 mV). T[2m], m = 1..7, is
// slice m (the 3-bit thresholds (m - 4) x 100 mV); T[2m+1], m = 1..6, is the
// interpolating latch between slices m and m+1; T[1] and T[15] are the ends.
// The latches settle within 0.8 ns of the rising CLKI edge (ss_cold) and hold
// until the next one, so the raw code is captured on the falling edge.
//
// D[3:0] is MSB-aligned in both modes: in 3-bit mode D[3:1] is the 3-bit code
// and D0 = 0; in 4-bit mode D[3:0] is the 4-bit code.
//
//   falling edge n  : raw thermometer: T[14:2:2] into the 3-bit path's own
//                     register (encoder_path3), T[15:1] into t_q
//   full cycle      : 3-bit path and 4-bit path side by side, below
//   falling edge n+1: n3_q, lo_q, hi_q and the one-hot mode select <= them
//   half cycle      : D_next = the selected path's code (one AND-OR level)
//   rising edge n+2 : D <= D_next
//
// The sample taken at rising edge n is on D after rising edge n+2, in both
// modes.
//
// 3-bit path (today's logic, bit-exact): e[m] = T[2m], m = 1..7, in a raw
// register of its own, with a virtual 1 below e[1] and a virtual 0 above
// e[7]; c3[m] = maj(e[m-1], e[m], e[m+1]); n3 = number of ones in c3[7:1].
// The odd T are not read.
//
// 4-bit path, its bubble rule: c[j] = maj(t[j-1], t[j], t[j+1]), j = 1..15,
// with a virtual 1 below t[1] and a virtual 0 above t[15] (majority of three
// over the 15 bits, as in 3-bit mode); the code is in the upper half when at
// least three of c[10:6] are 1 (h), and then
//   h = 1: code = 8 + number of ones in c[15:9]
//   h = 0: code =     number of ones in c[7:1]
// Every thermometer code and every single bubble gives its code exactly (a
// single bubble next to the top one, equally near two codes, gives the one
// between them); a double bubble errs by at most 2 codes (enc4_bench). The
// two 7-input counts are as deep as the 3-bit path's count, so the full cycle
// holds both paths; a 15-input count is deeper than the cycle at the slow
// corner.
//
// MODE4 may change at any time. It passes a two-flop synchroniser on the
// rising CLKI edge (ms1, ms2, as PD's release does); the select is registered
// with the codes on the next falling edge and D takes it on the rising edge
// after. A MODE4 change is seen at the first or, when the first flop misses
// it, the second rising edge after it, so D is in the new mode from the
// third or fourth rising edge after the change: the code is valid from the
// fourth rising edge after a MODE4 change. D never mixes the two modes: each
// D is one whole code of one mode. That fourth code is the sample taken at
// the second rising edge after the change, so in 4-bit mode the odd T must
// be valid from that edge on.
//
// PD = 1 resets every register at once (D = 0, 3-bit mode). Release is
// synchronised to CLKI by a two-flop synchroniser built of async-reset flops:
// the data registers leave reset at the second rising CLKI edge after PD
// falls, so the first sample taken into the pipeline is the one at that edge;
// MODE4 has passed its synchroniser by then, so that first code is in the
// mode that MODE4 held at release.

module encoder (
    input  logic        CLKI,
    input  logic        PD,
    input  logic        MODE4,
    input  logic [15:1] T,
    output logic [3:0]  D
);

    // ---- reset: asynchronous assertion, release on the rising CLKI edge ----
    logic pd_n;
    logic rs1, rs2;            // synchroniser stages; rs2 is the internal reset_n
    assign pd_n = ~PD;

    always_ff @(posedge CLKI or negedge pd_n) begin
        if (!pd_n) begin
            rs1 <= 1'b0;
            rs2 <= 1'b0;
        end else begin
            rs1 <= 1'b1;
            rs2 <= rs1;
        end
    end

    // ---- mode: two-flop synchroniser on the rising CLKI edge ----
    logic ms1, ms2;            // ms2 = 1: 4-bit mode

    always_ff @(posedge CLKI or negedge pd_n) begin
        if (!pd_n) begin
            ms1 <= 1'b0;
            ms2 <= 1'b0;
        end else begin
            ms1 <= MODE4;
            ms2 <= ms1;
        end
    end

    // ---- stage 1: raw thermometer, falling edge ----
    // Each path has its own raw register (the 3-bit path's in encoder_path3),
    // so that a slice's register drives only its own path's three majority
    // gates, as in the 3-bit encoder: a dfrtn_1 with both paths' six gates on
    // it left the 3-bit count 0.13 ns short at the slow corner (enc_flow).
    logic [15:1] t_q;          // 4-bit path: all fifteen

    always_ff @(negedge CLKI or negedge rs2) begin
        if (!rs2) t_q <= '0;
        else      t_q <= T;
    end

    // ---- 3-bit path: today's encoder core on the slices' inputs ----
    logic [2:0] n3;

    encoder_path3 xp3 (
        .CLKI(CLKI),
        .RST_N(rs2),
        .E({T[14], T[12], T[10], T[8], T[6], T[4], T[2]}),
        .N(n3)
    );

    // ---- 4-bit path: majority over the 15 bits ----
    logic [16:0] t_ext;        // t_ext[0] = 1 below T1, t_ext[16] = 0 above T15
    logic [15:1] c;

    assign t_ext = {1'b0, t_q, 1'b1};

    always_comb begin
        for (int j = 1; j <= 15; j++)
            c[j] = (t_ext[j-1] & t_ext[j]) | (t_ext[j] & t_ext[j+1]) | (t_ext[j-1] & t_ext[j+1]);
    end

    // upper half: at least three of c[10:6]
    logic h;
    logic [2:0] v5;

    always_comb begin
        v5 = '0;
        for (int j = 6; j <= 10; j++)
            v5 = v5 + {2'b00, c[j]};
        h = (v5 >= 3'd3);
    end

    // ones counts of the two halves: 7 bits into 3 each
    logic [2:0] lo, hi;

    always_comb begin
        lo = '0;
        hi = '0;
        for (int j = 1; j <= 7; j++) begin
            lo = lo + {2'b00, c[j]};
            hi = hi + {2'b00, c[j+8]};
        end
    end

    // ---- stage 2: codes and the one-hot select, falling edge one cycle later ----
    logic [2:0] n3_q, lo_q, hi_q;
    logic       s3_q, shi_q, slo_q;   // 3-bit; 4-bit upper half; 4-bit lower half

    always_ff @(negedge CLKI or negedge rs2) begin
        if (!rs2) begin
            n3_q  <= '0;
            lo_q  <= '0;
            hi_q  <= '0;
            s3_q  <= 1'b0;
            shi_q <= 1'b0;
            slo_q <= 1'b0;
        end else begin
            n3_q  <= n3;
            lo_q  <= lo;
            hi_q  <= hi;
            s3_q  <= ~ms2;
            shi_q <= ms2 & h;
            slo_q <= ms2 & ~h;
        end
    end

    // ---- mode select: one AND-OR level in the half cycle ----
    logic [3:0] d_next;

    assign d_next = ({4{s3_q}}  & {n3_q, 1'b0})
                  | ({4{shi_q}} & {1'b1, hi_q})
                  | ({4{slo_q}} & {1'b0, lo_q});

    // ---- stage 3: retimed onto the rising edge ----
    always_ff @(posedge CLKI or negedge rs2) begin
        if (!rs2) D <= '0;
        else      D <= d_next;
    end

endmodule


// encoder_path3: the 3-bit path of the encoder, today's logic.
//
//   falling edge : e_q <= E                       (raw, the seven slices)
//   then         : c[m] = maj(e[m-1], e[m], e[m+1]), e[0] = 1, e[8] = 0
//                  N    = number of ones in c[7:1]
//
// Kept as a hierarchy in synthesis (keep_hierarchy), so that its raw
// register is not merged with the 4-bit path's, which captures the same
// inputs.

(* keep_hierarchy *)
module encoder_path3 (
    input  logic       CLKI,
    input  logic       RST_N,
    input  logic [7:1] E,
    output logic [2:0] N
);

    logic [7:1] e_q;

    always_ff @(negedge CLKI or negedge RST_N) begin
        if (!RST_N) e_q <= '0;
        else        e_q <= E;
    end

    // majority of each slice and its two neighbours
    logic [8:0] e_ext;         // e_ext[0] = 1 below the first slice, e_ext[8] = 0 above the last
    logic [7:1] c;

    assign e_ext = {1'b0, e_q, 1'b1};

    always_comb begin
        for (int m = 1; m <= 7; m++)
            c[m] = (e_ext[m-1] & e_ext[m]) | (e_ext[m] & e_ext[m+1]) | (e_ext[m-1] & e_ext[m+1]);
    end

    // ones count of the corrected code: 7 bits into 3
    always_comb begin
        N = '0;
        for (int m = 1; m <= 7; m++)
            N = N + {2'b00, c[m]};
    end

endmodule
