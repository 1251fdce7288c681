// bukflash_model: the real-number model of the bukflash flash ADC (Icarus
// Verilog 13, iverilog -g2012), with the encoder's own RTL (rtl/encoder.sv)
// behind seven comparator slices. Hand-written.
//
// Every figure of the circuit comes from bukflash_params.svh, which
// scripts/model_bench.py generates in its run folder from the slice, ladder,
// noise and bias simulations of the same corner and puts on the include
// path (-I); no value of the circuit is typed in here. A missing file stops
// the compile. Its macros (j = 1..7 is slice j, threshold near (j - 4) x 100 mV):
//   BK_TAPj    ladder tap difference V(Tj) - V(T(8-j)), V (ladder_dc)
//   BK_VOSj    slice j's trip point less BK_TAPj at nominal mismatch, V
//   BK_GAINj   preamp low-frequency differential gain, V/V
//   BK_F0j     preamp pole pair's natural frequency, Hz
//   BK_QPj     preamp pole pair's quality factor (<= 0.5: two real poles)
//   BK_TDEC5j  CLKI to Q at 5 mV of input overdrive, ns
//   BK_TAUj    latch regeneration time constant, ns
//   BK_VNj     slice j's input-referred noise, rms, V (comp_noise's total for
//              its |k|, preamp and latch: a .noise estimate)
//   BK_VOS_SIGMAj  sigma of slice j's threshold over mismatch, V: its variant's,
//              from that variant's own draws (0 for model_tt)
//   BK_TCLK    CLK pin to CLKI delay of the clock driver, ns
//   BK_TBIAS   PD release to VBN within 2% of its settled value, ns
//   BK_FCLK    clock frequency, Hz
//
// Ports as the macro's: VINP, VINN (real, volts at the pins), CLK, PD, D[2:0].

`timescale 1ns/1fs

`include "bukflash_params.svh"

// ---------------------------------------------------------------------------
// One comparator slice: preamp (pole pair), StrongARM decision at the rising
// CLKI edge, NAND SR latch holding Q until the next decision.
module bukflash_slice_model #(
    parameter real    TAP   = 0.0,   // tap difference of its pair, V
    parameter real    VOS   = 0.0,   // offset at nominal mismatch, V
    parameter real    GAIN  = 1.0,   // preamp gain, V/V
    parameter real    F0    = 1.0e9, // pole pair natural frequency, Hz
    parameter real    QP    = 0.5,   // pole pair quality factor
    parameter real    TDEC5 = 0.3,   // CLKI to Q at 5 mV overdrive, ns
    parameter real    TAU   = 0.02,  // regeneration time constant, ns
    parameter real    VN    = 0.0,   // input-referred noise rms, V
    parameter real    TRESET = 2.0,  // CLKI high time: the StrongARM resets after it, ns
    parameter real    TBIAS = 10.0,  // PD release to VBN settled, ns
    parameter integer NSEED = 1,     // noise stream seed
    parameter real    TSTEP = 0.005  // time step of the preamp equations, ns
) (
    input  real  VINP,
    input  real  VINN,
    input  real  DVOS,     // this slice's mismatch draw, V (from the top)
    input  logic CLKI,
    input  logic PD,
    input  real  TREL,     // time of the last PD release, ns
    output logic Q
);
    localparam real PI = 3.14159265358979;
    localparam real W0 = 2.0 * PI * F0;          // rad/s
    localparam real DT = TSTEP * 1.0e-9;         // s

    // Threshold: tap difference plus offset (systematic and mismatch).
    real thr;
    // Preamp, H(s) = GAIN / (1 + s/(Q W0) + s^2/W0^2), on u = (VINP - VINN) - thr:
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

    integer nseed;
    real    vn_draw, vdec, vabs, tdec;
    logic   qn, ready;

    initial begin
        nseed = NSEED;
        y1 = 0.0;
        y2 = 0.0;
        ydot = 0.0;
        Q = 1'b0;
        #0 thr = TAP + VOS + DVOS;
        u = (VINP - VINN) - thr;
        y1 = GAIN * u;                           // start settled on the first input
        y2 = GAIN * u;
    end

    always #(TSTEP) begin
        u = (VINP - VINN) - thr;                 // preamp input, differential, V
        if (REAL_POLES) begin
            y1 = y1 + A1 * (GAIN * u - y1);      // first pole
            y2 = y2 + A2 * (y1 - y2);            // second pole: y2 = V(OP) - V(ON)
        end else begin
            ydot = ydot + DT * (W0 * W0 * (GAIN * u - y2) - (W0 / QP) * ydot);
            y2 = y2 + DT * ydot;
        end
    end

    // StrongARM: at the rising CLKI edge it takes the sign of the preamp output
    // plus the comparator's noise (one Gaussian draw a decision, input-referred
    // and so multiplied by the gain). Decision time t = TDEC5 + TAU ln(5 mV / |v|)
    // with v the input-referred overdrive (never below TDEC5/2): a decision that
    // would take longer than the high phase TRESET is cut by the reset, and the
    // SR latch keeps its last value. Before the bias has settled
    // (ready: PD low for TBIAS since its release) the preamp has no tail
    // current and the model decides 0.
    always @(posedge CLKI) begin
        ready = !PD && ($realtime - TREL >= TBIAS);
        vn_draw = VN * $dist_normal(nseed, 0, 1000000) / 1.0e6;
        vdec = y2 / GAIN + vn_draw;
        qn = ready && (vdec > 0.0);
        vabs = (vdec > 0.0) ? vdec : -vdec;
        tdec = (vabs > 0.0) ? TDEC5 + TAU * $ln(5.0e-3 / vabs) : TRESET;
        if (tdec < 0.5 * TDEC5) tdec = 0.5 * TDEC5;
        if (!ready) tdec = TDEC5;
        if (tdec < TRESET) Q <= #(tdec) qn;     // SR latch set or reset; else it holds
    end
endmodule

// ---------------------------------------------------------------------------
// The macro: clock driver, seven slices on their tap pairs, encoder.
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
    output logic [2:0] D
);
    localparam real TCLK_NS  = 1.0e9 / `BK_FCLK;
    localparam real TRESET   = 0.5 * TCLK_NS;   // CLKI high time

    // Clock driver: a latch-based gate whose enable follows PD only while CLK
    // is low (no runt pulse), then the inverter chain's delay BK_TCLK.
    logic en, clki;
    always @(CLK or PD) if (!CLK) en = !PD;
    assign #(`BK_TCLK) clki = CLK & en;

    // Bias: VBN settles BK_TBIAS after PD falls (or after power-up at t = 0).
    real  t_rel;
    initial t_rel = 0.0;
    always @(negedge PD) t_rel = $realtime;

    // Mismatch: one draw a slice from one fixed-seed stream, scaled by the
    // sigma of the slice's variant.
    real    dvos [1:7];
    real    vsig [1:7];
    integer oseed, j;
    initial begin
        vsig[1] = `BK_VOS_SIGMA1; vsig[2] = `BK_VOS_SIGMA2; vsig[3] = `BK_VOS_SIGMA3;
        vsig[4] = `BK_VOS_SIGMA4; vsig[5] = `BK_VOS_SIGMA5; vsig[6] = `BK_VOS_SIGMA6;
        vsig[7] = `BK_VOS_SIGMA7;
        oseed = OFFSET_SEED;
        for (j = 1; j <= 7; j = j + 1)
            dvos[j] = vsig[j] * $dist_normal(oseed, 0, 1000000) / 1.0e6;
    end

    // Slice j takes RP = Tj, RN = T(8-j) (spice/bukflash.spice) and drives T[j].
    logic [7:1] th;
    bukflash_slice_model #(.TAP(`BK_TAP1), .VOS(`BK_VOS1), .GAIN(`BK_GAIN1), .F0(`BK_F01), .QP(`BK_QP1),
        .TDEC5(`BK_TDEC51), .TAU(`BK_TAU1), .VN(NOISE_SCALE * `BK_VN1), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 1 * 7777771), .TSTEP(TSTEP))
        xs1 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[1]), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(th[1]));
    bukflash_slice_model #(.TAP(`BK_TAP2), .VOS(`BK_VOS2), .GAIN(`BK_GAIN2), .F0(`BK_F02), .QP(`BK_QP2),
        .TDEC5(`BK_TDEC52), .TAU(`BK_TAU2), .VN(NOISE_SCALE * `BK_VN2), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 2 * 7777771), .TSTEP(TSTEP))
        xs2 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[2]), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(th[2]));
    bukflash_slice_model #(.TAP(`BK_TAP3), .VOS(`BK_VOS3), .GAIN(`BK_GAIN3), .F0(`BK_F03), .QP(`BK_QP3),
        .TDEC5(`BK_TDEC53), .TAU(`BK_TAU3), .VN(NOISE_SCALE * `BK_VN3), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 3 * 7777771), .TSTEP(TSTEP))
        xs3 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[3]), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(th[3]));
    bukflash_slice_model #(.TAP(`BK_TAP4), .VOS(`BK_VOS4), .GAIN(`BK_GAIN4), .F0(`BK_F04), .QP(`BK_QP4),
        .TDEC5(`BK_TDEC54), .TAU(`BK_TAU4), .VN(NOISE_SCALE * `BK_VN4), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 4 * 7777771), .TSTEP(TSTEP))
        xs4 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[4]), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(th[4]));
    bukflash_slice_model #(.TAP(`BK_TAP5), .VOS(`BK_VOS5), .GAIN(`BK_GAIN5), .F0(`BK_F05), .QP(`BK_QP5),
        .TDEC5(`BK_TDEC55), .TAU(`BK_TAU5), .VN(NOISE_SCALE * `BK_VN5), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 5 * 7777771), .TSTEP(TSTEP))
        xs5 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[5]), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(th[5]));
    bukflash_slice_model #(.TAP(`BK_TAP6), .VOS(`BK_VOS6), .GAIN(`BK_GAIN6), .F0(`BK_F06), .QP(`BK_QP6),
        .TDEC5(`BK_TDEC56), .TAU(`BK_TAU6), .VN(NOISE_SCALE * `BK_VN6), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 6 * 7777771), .TSTEP(TSTEP))
        xs6 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[6]), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(th[6]));
    bukflash_slice_model #(.TAP(`BK_TAP7), .VOS(`BK_VOS7), .GAIN(`BK_GAIN7), .F0(`BK_F07), .QP(`BK_QP7),
        .TDEC5(`BK_TDEC57), .TAU(`BK_TAU7), .VN(NOISE_SCALE * `BK_VN7), .TRESET(TRESET), .TBIAS(`BK_TBIAS),
        .NSEED(NOISE_SEED * 1000003 + 7 * 7777771), .TSTEP(TSTEP))
        xs7 (.VINP(VINP), .VINN(VINN), .DVOS(dvos[7]), .CLKI(clki), .PD(PD), .TREL(t_rel), .Q(th[7]));

    // The encoder's own RTL: falling-edge capture, bubble correction, two cycles,
    // in 3-bit mode as in the top (spice/bukflash.spice): slice m on T[2m], the
    // odd T at 0, and D[2:0] the encoder's MSB-aligned D[3:1].
    logic [15:1] t_enc;
    logic [3:0]  d_enc;
    assign t_enc = {1'b0, th[7], 1'b0, th[6], 1'b0, th[5], 1'b0, th[4], 1'b0, th[3], 1'b0, th[2], 1'b0, th[1], 1'b0};
    assign D = d_enc[3:1];
    encoder xenc (.CLKI(clki), .PD(PD), .MODE4(1'b0), .T(t_enc), .D(d_enc));
endmodule
