// bukflash_model_tb: drives the real-number model (model/bukflash_model.sv)
// as the whole-ADC benches drive the transistors, and writes one row a rising
// clock edge. Hand-written. Compiled by scripts/model_bench.py with the run's
// bukflash_params.svh on the include path.
//
// Clock: rising edges cross 50% at 0.535 ns + n / fclk, as the 70 ps edges of
// benches/adc_fixture.inc (0.5 ns start). Stimulus by plusargs:
//   +mode=ramp  +vd0= +vd1= +nset= +nramp= +ntail=   (benches/adc_ramp.sp's ramp:
//               flat at vd0 until 0.5 ns + nset cycles, then linear to vd1 over
//               nramp cycles, then ntail cycles more)
//   +mode=sine  +amp= +mcyc= +nsmp= +nset=           (coherent sine, amp V peak
//               differential, mcyc cycles in nsmp samples, nset cycles before
//               and 3 after)
//   +mode=wake  +vd0= +ncyc= [+rel=]                 (PD high for 5 cycles, released
//               rel ns after rising edge 5 (default 1; 0 < rel < period),
//               constant input vd0)
// Each mode takes +out=FILE, and +mode4=1 for 4-bit mode (MODE4 high from
// t = 0; default 0, 3-bit mode). Every row: n (edge index), t_ns (the edge's
// 50% crossing), vin (VINP - VINN at that instant, V), pd, m4 (MODE4), d
// (D[3:0] as a number 0..15, read 0.1 ns before the edge, as
// measure/adcwave.clocked_codes reads it; x when unknown). In 3-bit mode the
// code is D[3:1] and D0 is 0: measure/model_post.py takes it apart.
// Parameters OFFSET_SEED and NOISE_SEED (iverilog -P) pick the draws;
// NOISE_SCALE = 0 turns the comparator noise off.

`timescale 1ns/1fs

module bukflash_model_tb;
    parameter integer OFFSET_SEED = 1;
    parameter integer NOISE_SEED  = 1;
    parameter real    NOISE_SCALE = 1.0;
    parameter real    TSTEP       = 0.005;

    localparam real VCM = 1.1;                    // input common mode, V
    localparam real T   = 1.0e9 / `BK_FCLK;       // clock period, ns
    localparam real T0  = 0.535;                  // first rising 50% crossing, ns

    real        vinp, vinn, vd;
    logic       clk, pd, mode4;
    logic [3:0] d;

    bukflash_model #(.OFFSET_SEED(OFFSET_SEED), .NOISE_SEED(NOISE_SEED), .NOISE_SCALE(NOISE_SCALE),
                     .TSTEP(TSTEP))
        dut (.VINP(vinp), .VINN(vinn), .CLK(clk), .PD(pd), .MODE4(mode4), .D(d));

    // stimulus settings
    reg [8*16-1:0]  mode;
    reg [8*256-1:0] out;
    real    vd0, vd1, amp, fin, t_a, t_b, t_rel;
    integer nset, nramp, ntail, mcyc, nsmp, ncyc, nend, fd, n, m4;

    // the differential input at time t (ns)
    function real vin_at(input real t);
        if (mode == "ramp") begin
            if (t <= t_a)      vin_at = vd0;
            else if (t >= t_b) vin_at = vd1;
            else               vin_at = vd0 + (vd1 - vd0) * (t - t_a) / (t_b - t_a);
        end else if (mode == "sine") begin
            vin_at = amp * $sin(2.0 * 3.14159265358979 * fin * t * 1.0e-9);
        end else begin
            vin_at = vd0;
        end
    endfunction

    // inputs updated every TSTEP, each leg about VCM
    always #(TSTEP) begin
        vd = vin_at($realtime);
        vinp = VCM + vd / 2.0;
        vinn = VCM - vd / 2.0;
    end

    // clock: high from each 50% rising crossing for half a period
    initial begin
        clk = 1'b0;
        #(T0);
        forever begin
            clk = 1'b1;
            #(T / 2.0);
            clk = 1'b0;
            #(T / 2.0);
        end
    end

    // one row a rising edge: D read 0.1 ns before it
    logic [3:0] d_before;
    always @(posedge clk) begin
        if (n <= nend) begin
            if ($isunknown(d_before))
                $fwrite(fd, "%0d %.6f %.9f %0d %0d x\n", n, $realtime, vin_at($realtime), pd, mode4);
            else
                $fwrite(fd, "%0d %.6f %.9f %0d %0d %0d\n", n, $realtime, vin_at($realtime), pd, mode4,
                        d_before);
        end
        n = n + 1;
    end
    always @(negedge clk) #(T / 2.0 - 0.1) d_before = d;

    initial begin
        n = 0;
        vd0 = 0.0; vd1 = 0.0; amp = 0.0; fin = 0.0;
        nset = 0; nramp = 0; ntail = 0; mcyc = 0; nsmp = 0; ncyc = 0;
        vinp = VCM; vinn = VCM; d_before = 4'bx;
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out");
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "cannot write %0s", out);
        $fwrite(fd, "n t_ns vin pd m4 d\n");
        pd = 1'b0;
        if (!$value$plusargs("mode4=%d", m4)) m4 = 0;
        if (m4 != 0 && m4 != 1) $fatal(1, "+mode4=%0d is neither 0 nor 1", m4);
        mode4 = m4[0];
        if (mode == "ramp") begin
            if (!($value$plusargs("vd0=%f", vd0) && $value$plusargs("vd1=%f", vd1) &&
                  $value$plusargs("nset=%d", nset) && $value$plusargs("nramp=%d", nramp) &&
                  $value$plusargs("ntail=%d", ntail)))
                $fatal(1, "ramp needs +vd0 +vd1 +nset +nramp +ntail");
            t_a = 0.5 + nset * T;
            t_b = 0.5 + (nset + nramp) * T;
            nend = nset + nramp + ntail - 1;
        end else if (mode == "sine") begin
            if (!($value$plusargs("amp=%f", amp) && $value$plusargs("mcyc=%d", mcyc) &&
                  $value$plusargs("nsmp=%d", nsmp) && $value$plusargs("nset=%d", nset)))
                $fatal(1, "sine needs +amp +mcyc +nsmp +nset");
            fin = mcyc * `BK_FCLK / nsmp;
            nend = nset + nsmp + 3;
        end else if (mode == "wake") begin
            if (!($value$plusargs("vd0=%f", vd0) && $value$plusargs("ncyc=%d", ncyc)))
                $fatal(1, "wake needs +vd0 +ncyc");
            if (!$value$plusargs("rel=%f", t_rel)) t_rel = 1.0;
            if (t_rel <= 0.0 || t_rel >= T) $fatal(1, "+rel=%f is not inside one period", t_rel);
            pd = 1'b1;
            nend = ncyc;
            #(T0 + 5 * T + t_rel) pd = 1'b0;     // released rel ns after rising edge 5
        end else begin
            $fatal(1, "unknown +mode=%0s", mode);
        end
        wait (n > nend);
        #(0.2);
        $fclose(fd);
        $display("model_rows = %0d", nend + 1);
        $finish;
    end
endmodule
