// bukflash_model: the real-number model of the bukflash flash ADC (Icarus
// Verilog 13, iverilog -g2012), with the encoder's own RTL (rtl/encoder.sv)
// behind seven comparator slices and, in 4-bit mode, six interpolating
// latches and two end slices. Hand-written.
//
// Every figure of the circuit comes from bukflash_params.svh, which
// scripts/model_bench.py generates in its run folder from the slice, ladder,
// noise and bias simulations of the same corner and puts on the include
// path (-I); no value of the circuit is typed in here. A missing file stops
// the compile, and so does a missing macro (Icarus reads an undefined macro
// as nothing: the preamp's and latch's parameters have no defaults, so an
// empty one is an error). Its macros (j = 1..7 is slice j, threshold near (j - 4) x 100 mV):
//   BK_TAPj    ladder tap difference V(Tj) - V(T(8-j)), V (ladder_dc)
//   BK_VOSj    slice j's trip point less BK_TAPj at nominal mismatch, V
//   BK_GAINj   preamp low-frequency differential gain, V/V
//   BK_F0j     preamp pole pair's natural frequency, Hz
//   BK_QPj     preamp pole pair's quality factor (<= 0.5: two real poles)
//   BK_TDEC5j  CLKI to Q at 5 mV of input overdrive, ns
//   BK_TAUj    latch regeneration time constant, ns
//   BK_VNj     slice j's input-referred noise, rms, V (comp_noise's total for
//              its |k|, preamp and latch: a .noise estimate)
//   BK_VOS_SIGMAj  sigma of slice j's threshold over mismatch, V (0 for model_tt)
//   BK_TCLK    CLK pin to CLKI delay of the clock driver, ns
//   BK_TBIAS   PD release to VBN within 2% of its settled value, ns
//   BK_FCLK    clock frequency, Hz
// The 4-bit mode's, present when BK_MODE4 is defined (model_tt4, model_sine4;
// without them the model is 3-bit only and stops if MODE4 rises):
//   BK_TCLK4       CLK pin to CLKI4 delay, ns
//   BK_I_VOSm      interpolating latch m (between slices m and m+1, m = 1..6):
//                  its trip point less the trip of its two preamps' gain-
//                  weighted sum (its own offset, input-referred), V
//   BK_I_TDEC5m, BK_I_TAUm, BK_I_VNm, BK_I_VOS_SIGMAm   as a slice's, for its
//                  latch alone (BK_I_VOS_SIGMAm: the sigma of its own offset)
//   BK_EL_x, BK_EH_x   the end slices at -350 mV (T[1]) and +350 mV (T[15]),
//                  x = TAP (V(TL) - V(TH) or V(TH) - V(TL)), VOS, GAIN, F0, QP,
//                  TDEC5, TAU, VN, VOS_SIGMA as a slice's
//
// Ports as the macro's: VINP, VINN (real, volts at the pins), CLK, PD, MODE4,
// D[3:0] (MSB-aligned: 3-bit mode D[3:1] the code and D0 = 0).

`timescale 1ns/1fs

`include "bukflash_params.svh"

// ---------------------------------------------------------------------------
// Preamp: the slice's Cherry-Hooper as a pole pair. Its output Y is
// V(OP) - V(ON), V. EN low (an end preamp in 3-bit mode): no tail current,
// OP = ON = VDD, Y = 0; from EN's rise the pole pair starts from 0.
module bukflash_preamp_model #(
    parameter real    TAP,            // tap difference of its pair, V
    parameter real    VOS,            // offset at nominal mismatch, V
    parameter real    GAIN,           // gain, V/V
    parameter real    F0,             // pole pair natural frequency, Hz
    parameter real    QP,             // pole pair quality factor
    parameter real    TSTEP = 0.005   // time step of the equations, ns
) (
    input  real  VINP,
    input  real  VINN,
    input  real  DVOS,     // this preamp's mismatch draw, V (from the top)
    input  logic EN,
    output real  Y
);
    localparam real PI = 3.14159265358979;
    localparam real W0 = 2.0 * PI * F0;          // rad/s
    localparam real DT = TSTEP * 1.0e-9;         // s

    // Threshold: tap difference plus offset (systematic and mismatch).
    real thr;
    // H(s) = GAIN / (1 + s/(Q W0) + s^2/W0^2), on u = (VINP - VINN) - thr:
    // the input pair and the reference pair subtract before any gain.
    //  QP <= 0.5: two real poles p1, p2 = W0/(2 QP) (1 +- sqrt(1 - 4 QP^2)), each an
    //             exact first-order step  y <- y + (1 - exp(-p DT)) (x - y);
    //  QP >  0.5: the complex pair as  y'' = W0^2 (GAIN u - y) - (W0/QP) y',
    //             semi-implicit Euler at DT (W0 DT below 0.05).
    localparam bit  REAL_POLES = (QP <= 0.5);
    localparam real DISC = REAL_POLES ? $sqrt(1.0 - 4.0 * QP * QP) : 0.0;
    localparam real P1 = W0 / (2.0 * QP) * (1.0 - DISC);
    localparam real P2 = W0 / (2.0 * QP) * (1.0 + DISC);
    localparam real A1 = 1.0 - $exp(-P1 * DT);
    localparam real A2 = 1.0 - $exp(-P2 * DT);
    real u, y1, y2, ydot;

    assign Y = y2;

    initial begin
        y1 = 0.0;
        y2 = 0.0;
        ydot = 0.0;
        #0 thr = TAP + VOS + DVOS;
        u = (VINP - VINN) - thr;
        if (EN) begin
            y1 = GAIN * u;                       // start settled on the first input
            y2 = GAIN * u;
        end
    end

    always #(TSTEP) begin
        u = (VINP - VINN) - thr;                 // input, differential, V
        if (!EN) begin
            y1 = 0.0;                            // tails off: OP = ON
            y2 = 0.0;
            ydot = 0.0;
        end else if (REAL_POLES) begin
            y1 = y1 + A1 * (GAIN * u - y1);      // first pole
            y2 = y2 + A2 * (y1 - y2);            // second pole: y2 = V(OP) - V(ON)
        end else begin
            ydot = ydot + DT * (W0 * W0 * (GAIN * u - y2) - (W0 / QP) * ydot);
            y2 = y2 + DT * ydot;
        end
    end
endmodule

// ---------------------------------------------------------------------------
// Latch: StrongARM and NAND SR latch on the input V (the preamp output, or
// the interpolating latch's sum of two). At the rising CLKI edge it takes
// the sign of v = V / GIN - (VOSL + DVOS) + e, the input referred to the
// ADC input (GIN its gain from there, V/V) less its own offset, plus the
// comparator's noise e, one Gaussian draw of rms VN a decision. Decision
// time t = TDEC5 + TAU ln(5 mV / |v|) (never below TDEC5/2): a decision that
// would take longer than the high phase TRESET is cut by the reset, and the
// SR latch keeps its last value. Before the bias has settled (ready: PD low
// for TBIAS since its release) the preamps have no tail current and the
// model decides 0.
module bukflash_latch_model #(
    parameter real    GIN,            // gain from the ADC input to V, V/V
    parameter real    VOSL,           // the latch's own offset, input-referred, V
    parameter real    TDEC5,          // CLKI to Q at 5 mV overdrive, ns
    parameter real    TAU,            // regeneration time constant, ns
    parameter real    VN,             // input-referred noise rms, V
    parameter real    TRESET,         // CLKI high time: the StrongARM resets after it, ns
    parameter real    TBIAS,          // PD release to VBN settled, ns
    parameter integer NSEED           // noise stream seed
) (
    input  real  V,
    input  real  DVOS,     // the latch's own mismatch draw, V (from the top)
    input  logic CLKI,
    input  logic PD,
    input  real  TREL,     // time of the last PD release, ns
    output logic Q
);
    integer nseed;
    real    vn_draw, vdec, vabs, tdec;
    logic   qn, ready;

    initial begin
        nseed = NSEED;
        Q = 1'b0;
    end

    always @(posedge CLKI) begin
        ready = !PD && ($realtime - TREL >= TBIAS);
        vn_draw = VN * $dist_normal(nseed, 0, 1000000) / 1.0e6;
        vdec = V / GIN - (VOSL + DVOS) + vn_draw;
        qn = ready && (vdec > 0.0);
        vabs = (vdec > 0.0) ? vdec : -vdec;
        tdec = (vabs > 0.0) ? TDEC5 + TAU * $ln(5.0e-3 / vabs) : TRESET;
        if (tdec < 0.5 * TDEC5) tdec = 0.5 * TDEC5;
        if (!ready) tdec = TDEC5;
        if (tdec < TRESET) Q <= #(tdec) qn;     // SR latch set or reset; else it holds
    end
endmodule

// ---------------------------------------------------------------------------
// The macro: clock driver, seven slices on their tap pairs, in 4-bit mode six
// interpolating latches and two end slices, encoder.
module bukflash_model #(
    parameter integer OFFSET_SEED = 1,   // mismatch draws of the thresholds
    parameter integer NOISE_SEED  = 1,   // comparator noise
    parameter real    NOISE_SCALE = 1.0, // 1: the measured noise; 0: none (a record's noiseless twin)
    parameter real    TSTEP       = 0.005 // ns
) (
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       PD,
    input  logic       MODE4,
    output logic [3:0] D
);
    localparam real TCLK_NS  = 1.0e9 / `BK_FCLK;
    localparam real TRESET   = 0.5 * TCLK_NS;   // CLKI high time

    // Clock driver: a latch-based gate whose enable follows PD only while CLK
    // is low (no runt pulse), then the inverter chain's delay BK_TCLK. CLKI4,
    // from a second gate of the same build, runs only while PD is low and
    // MODE4 high.
    logic en, clki, en4, clki4;
    always @(CLK or PD) if (!CLK) en = !PD;
    assign #(`BK_TCLK) clki = CLK & en;
    always @(CLK or PD or MODE4) if (!CLK) en4 = !PD && MODE4;

    // Bias: VBN settles BK_TBIAS after PD falls (or after power-up at t = 0).
    real  t_rel;
    initial t_rel = 0.0;
    always @(negedge PD) t_rel = $realtime;

    // Mismatch: one draw a slice from one fixed-seed stream, scaled by the
    // sigma of the slice's variant; in 4-bit mode, after the seven slices',
    // one a latch (its own offset) and one an end slice.
    real    dvos [1:7];
    real    vsig [1:7];
    real    dvi  [1:6];
    real    dve_lo, dve_hi;
    integer oseed, j;
    initial begin
        vsig[1] = `BK_VOS_SIGMA1; vsig[2] = `BK_VOS_SIGMA2; vsig[3] = `BK_VOS_SIGMA3;
        vsig[4] = `BK_VOS_SIGMA4; vsig[5] = `BK_VOS_SIGMA5; vsig[6] = `BK_VOS_SIGMA6;
        vsig[7] = `BK_VOS_SIGMA7;
        oseed = OFFSET_SEED;
        for (j = 1; j <= 7; j = j + 1)
            dvos[j] = vsig[j] * $dist_normal(oseed, 0, 1000000) / 1.0e6;
        for (j = 1; j <= 6; j = j + 1)
            dvi[j] = 0.0;
        dve_lo = 0.0;
        dve_hi = 0.0;
`ifdef BK_MODE4
        dvi[1] = `BK_I_VOS_SIGMA1 * $dist_normal(oseed, 0, 1000000) / 1.0e6;
        dvi[2] = `BK_I_VOS_SIGMA2 * $dist_normal(oseed, 0, 1000000) / 1.0e6;
        dvi[3] = `BK_I_VOS_SIGMA3 * $dist_normal(oseed, 0, 1000000) / 1.0e6;
        dvi[4] = `BK_I_VOS_SIGMA4 * $dist_normal(oseed, 0, 1000000) / 1.0e6;
        dvi[5] = `BK_I_VOS_SIGMA5 * $dist_normal(oseed, 0, 1000000) / 1.0e6;
        dvi[6] = `BK_I_VOS_SIGMA6 * $dist_normal(oseed, 0, 1000000) / 1.0e6;
        dve_lo = `BK_EL_VOS_SIGMA * $dist_normal(oseed, 0, 1000000) / 1.0e6;
        dve_hi = `BK_EH_VOS_SIGMA * $dist_normal(oseed, 0, 1000000) / 1.0e6;
`endif
    end

    // Slice j: a preamp on RP = Tj, RN = T(8-j) (spice/bukflash.spice), y[j]
    // its output, and a latch on it driving T[2j].
    real        y [1:7];
    logic [15:1] t;
    bukflash_preamp_model #(.TAP(`BK_TAP1), .VOS(`BK_VOS1), .GAIN(`BK_GAIN1), .F0(`BK_F01), .QP(`BK_QP1),
        .TSTEP(TSTEP))
        xp1 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[1]), .EN(1'b1), .Y(y[1]));
    bukflash_latch_model #(.GIN(`BK_GAIN1), .VOSL(0.0), .TDEC5(`BK_TDEC51), .TAU(`BK_TAU1),
        .VN(NOISE_SCALE * `BK_VN1), .TRESET(TRESET), .TBIAS(`BK_TBIAS), .NSEED(NOISE_SEED * 1000003 + 1 * 7777771))
        xl1 (.V(y[1]), .DVOS(0.0), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(t[2]));
    bukflash_preamp_model #(.TAP(`BK_TAP2), .VOS(`BK_VOS2), .GAIN(`BK_GAIN2), .F0(`BK_F02), .QP(`BK_QP2),
        .TSTEP(TSTEP))
        xp2 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[2]), .EN(1'b1), .Y(y[2]));
    bukflash_latch_model #(.GIN(`BK_GAIN2), .VOSL(0.0), .TDEC5(`BK_TDEC52), .TAU(`BK_TAU2),
        .VN(NOISE_SCALE * `BK_VN2), .TRESET(TRESET), .TBIAS(`BK_TBIAS), .NSEED(NOISE_SEED * 1000003 + 2 * 7777771))
        xl2 (.V(y[2]), .DVOS(0.0), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(t[4]));
    bukflash_preamp_model #(.TAP(`BK_TAP3), .VOS(`BK_VOS3), .GAIN(`BK_GAIN3), .F0(`BK_F03), .QP(`BK_QP3),
        .TSTEP(TSTEP))
        xp3 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[3]), .EN(1'b1), .Y(y[3]));
    bukflash_latch_model #(.GIN(`BK_GAIN3), .VOSL(0.0), .TDEC5(`BK_TDEC53), .TAU(`BK_TAU3),
        .VN(NOISE_SCALE * `BK_VN3), .TRESET(TRESET), .TBIAS(`BK_TBIAS), .NSEED(NOISE_SEED * 1000003 + 3 * 7777771))
        xl3 (.V(y[3]), .DVOS(0.0), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(t[6]));
    bukflash_preamp_model #(.TAP(`BK_TAP4), .VOS(`BK_VOS4), .GAIN(`BK_GAIN4), .F0(`BK_F04), .QP(`BK_QP4),
        .TSTEP(TSTEP))
        xp4 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[4]), .EN(1'b1), .Y(y[4]));
    bukflash_latch_model #(.GIN(`BK_GAIN4), .VOSL(0.0), .TDEC5(`BK_TDEC54), .TAU(`BK_TAU4),
        .VN(NOISE_SCALE * `BK_VN4), .TRESET(TRESET), .TBIAS(`BK_TBIAS), .NSEED(NOISE_SEED * 1000003 + 4 * 7777771))
        xl4 (.V(y[4]), .DVOS(0.0), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(t[8]));
    bukflash_preamp_model #(.TAP(`BK_TAP5), .VOS(`BK_VOS5), .GAIN(`BK_GAIN5), .F0(`BK_F05), .QP(`BK_QP5),
        .TSTEP(TSTEP))
        xp5 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[5]), .EN(1'b1), .Y(y[5]));
    bukflash_latch_model #(.GIN(`BK_GAIN5), .VOSL(0.0), .TDEC5(`BK_TDEC55), .TAU(`BK_TAU5),
        .VN(NOISE_SCALE * `BK_VN5), .TRESET(TRESET), .TBIAS(`BK_TBIAS), .NSEED(NOISE_SEED * 1000003 + 5 * 7777771))
        xl5 (.V(y[5]), .DVOS(0.0), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(t[10]));
    bukflash_preamp_model #(.TAP(`BK_TAP6), .VOS(`BK_VOS6), .GAIN(`BK_GAIN6), .F0(`BK_F06), .QP(`BK_QP6),
        .TSTEP(TSTEP))
        xp6 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[6]), .EN(1'b1), .Y(y[6]));
    bukflash_latch_model #(.GIN(`BK_GAIN6), .VOSL(0.0), .TDEC5(`BK_TDEC56), .TAU(`BK_TAU6),
        .VN(NOISE_SCALE * `BK_VN6), .TRESET(TRESET), .TBIAS(`BK_TBIAS), .NSEED(NOISE_SEED * 1000003 + 6 * 7777771))
        xl6 (.V(y[6]), .DVOS(0.0), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(t[12]));
    bukflash_preamp_model #(.TAP(`BK_TAP7), .VOS(`BK_VOS7), .GAIN(`BK_GAIN7), .F0(`BK_F07), .QP(`BK_QP7),
        .TSTEP(TSTEP))
        xp7 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[7]), .EN(1'b1), .Y(y[7]));
    bukflash_latch_model #(.GIN(`BK_GAIN7), .VOSL(0.0), .TDEC5(`BK_TDEC57), .TAU(`BK_TAU7),
        .VN(NOISE_SCALE * `BK_VN7), .TRESET(TRESET), .TBIAS(`BK_TBIAS), .NSEED(NOISE_SEED * 1000003 + 7 * 7777771))
        xl7 (.V(y[7]), .DVOS(0.0), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(t[14]));

`ifdef BK_MODE4
    // Interpolating latch m: its two halves 1:1 on slices m and m+1, so it
    // decides on y[m] + y[m+1], whose gain from the ADC input is
    // BK_GAINm + BK_GAIN(m+1); clocked by CLKI4; drives T[2m+1].
    real yi [1:6];
    assign yi[1] = y[1] + y[2];
    bukflash_latch_model #(.GIN(`BK_GAIN1 + `BK_GAIN2), .VOSL(`BK_I_VOS1), .TDEC5(`BK_I_TDEC51),
        .TAU(`BK_I_TAU1), .VN(NOISE_SCALE * `BK_I_VN1), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 3 * 7777771 + 5))
        xi1 (.V(yi[1]), .DVOS(dvi[1]), .CLKI(clki4), .PD(PD), .TREL(t_rel), .Q(t[3]));
    assign yi[2] = y[2] + y[3];
    bukflash_latch_model #(.GIN(`BK_GAIN2 + `BK_GAIN3), .VOSL(`BK_I_VOS2), .TDEC5(`BK_I_TDEC52),
        .TAU(`BK_I_TAU2), .VN(NOISE_SCALE * `BK_I_VN2), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 5 * 7777771 + 5))
        xi2 (.V(yi[2]), .DVOS(dvi[2]), .CLKI(clki4), .PD(PD), .TREL(t_rel), .Q(t[5]));
    assign yi[3] = y[3] + y[4];
    bukflash_latch_model #(.GIN(`BK_GAIN3 + `BK_GAIN4), .VOSL(`BK_I_VOS3), .TDEC5(`BK_I_TDEC53),
        .TAU(`BK_I_TAU3), .VN(NOISE_SCALE * `BK_I_VN3), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 7 * 7777771 + 5))
        xi3 (.V(yi[3]), .DVOS(dvi[3]), .CLKI(clki4), .PD(PD), .TREL(t_rel), .Q(t[7]));
    assign yi[4] = y[4] + y[5];
    bukflash_latch_model #(.GIN(`BK_GAIN4 + `BK_GAIN5), .VOSL(`BK_I_VOS4), .TDEC5(`BK_I_TDEC54),
        .TAU(`BK_I_TAU4), .VN(NOISE_SCALE * `BK_I_VN4), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 9 * 7777771 + 5))
        xi4 (.V(yi[4]), .DVOS(dvi[4]), .CLKI(clki4), .PD(PD), .TREL(t_rel), .Q(t[9]));
    assign yi[5] = y[5] + y[6];
    bukflash_latch_model #(.GIN(`BK_GAIN5 + `BK_GAIN6), .VOSL(`BK_I_VOS5), .TDEC5(`BK_I_TDEC55),
        .TAU(`BK_I_TAU5), .VN(NOISE_SCALE * `BK_I_VN5), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 11 * 7777771 + 5))
        xi5 (.V(yi[5]), .DVOS(dvi[5]), .CLKI(clki4), .PD(PD), .TREL(t_rel), .Q(t[11]));
    assign yi[6] = y[6] + y[7];
    bukflash_latch_model #(.GIN(`BK_GAIN6 + `BK_GAIN7), .VOSL(`BK_I_VOS6), .TDEC5(`BK_I_TDEC56),
        .TAU(`BK_I_TAU6), .VN(NOISE_SCALE * `BK_I_VN6), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 13 * 7777771 + 5))
        xi6 (.V(yi[6]), .DVOS(dvi[6]), .CLKI(clki4), .PD(PD), .TREL(t_rel), .Q(t[13]));

    // End slices: a quarter-scale preamp on TL/TH, powered only in 4-bit mode
    // (MODE4 at its pin), and a latch on CLKI4: T[1] at -350 mV, T[15] at +350.
    real yel, yeh;
    bukflash_preamp_model #(.TAP(`BK_EL_TAP), .VOS(`BK_EL_VOS), .GAIN(`BK_EL_GAIN), .F0(`BK_EL_F0),
        .QP(`BK_EL_QP), .TSTEP(TSTEP))
        xpel (.VINP(VINP), .VINN(VINN), .DVOS(dve_lo), .EN(MODE4), .Y(yel));
    bukflash_latch_model #(.GIN(`BK_EL_GAIN), .VOSL(0.0), .TDEC5(`BK_EL_TDEC5), .TAU(`BK_EL_TAU),
        .VN(NOISE_SCALE * `BK_EL_VN), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 1 * 7777771 + 5))
        xlel (.V(yel), .DVOS(0.0), .CLKI(clki4), .PD(PD), .TREL(t_rel), .Q(t[1]));
    bukflash_preamp_model #(.TAP(`BK_EH_TAP), .VOS(`BK_EH_VOS), .GAIN(`BK_EH_GAIN), .F0(`BK_EH_F0),
        .QP(`BK_EH_QP), .TSTEP(TSTEP))
        xpeh (.VINP(VINP), .VINN(VINN), .DVOS(dve_hi), .EN(MODE4), .Y(yeh));
    bukflash_latch_model #(.GIN(`BK_EH_GAIN), .VOSL(0.0), .TDEC5(`BK_EH_TDEC5), .TAU(`BK_EH_TAU),
        .VN(NOISE_SCALE * `BK_EH_VN), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 15 * 7777771 + 5))
        xleh (.V(yeh), .DVOS(0.0), .CLKI(clki4), .PD(PD), .TREL(t_rel), .Q(t[15]));

    assign #(`BK_TCLK4) clki4 = CLK & en4;
`else
    // 3-bit only: no interpolating latches or end slices; their T stay 0 and
    // MODE4 must stay low.
    assign clki4 = 1'b0;
    assign t[1] = 1'b0;
    assign t[15] = 1'b0;
    assign t[3] = 1'b0;
    assign t[5] = 1'b0;
    assign t[7] = 1'b0;
    assign t[9] = 1'b0;
    assign t[11] = 1'b0;
    assign t[13] = 1'b0;
    always @(MODE4) if (MODE4 === 1'b1)
        $fatal(1, "MODE4 high: bukflash_params.svh has no 4-bit mode figures (BK_MODE4)");
`endif

    // The encoder's own RTL: falling-edge capture, bubble correction, two cycles;
    // 3-bit mode on the slices' T[2j], 4-bit mode on all fifteen.
    encoder xenc (.CLKI(clki), .PD(PD), .MODE4(MODE4), .T(t), .D(D));
endmodule
