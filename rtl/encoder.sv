// encoder: bubble-correcting thermometer-to-binary encoder of bukflash.
//
// T[7:1] comes from the seven comparator slices' SR latches: T[k] = 1 when the
// input lies above threshold k. The SR latches settle within 0.8 ns of the
// rising CLKI edge (ss_cold) and hold until the next one, so the raw code is
// captured on the falling edge.
//
//   falling edge n : t_q   <= T                      (raw thermometer)
//   full cycle     : c[k]  =  maj(t[k-1], t[k], t[k+1]), t[0] = 1, t[8] = 0
//                    n     =  number of ones in c[7:1]
//   falling edge n+1: n_q  <= n
//   rising edge n+2 : D    <= n_q
//
// The sample taken at rising edge n is on D after rising edge n+2. Majority and
// ones count take 1.7-3 ns at ss and get a full cycle between the two
// falling-edge registers.
//
// PD = 1 resets every register at once (D = 0). Release is synchronised to
// CLKI by a two-flop synchroniser built of async-reset flops: the data
// registers leave reset at the second rising CLKI edge after PD falls, so
// the first sample taken into the pipeline is the one at that edge.

module encoder (
    input  logic       CLKI,
    input  logic       PD,
    input  logic [7:1] T,
    output logic [2:0] D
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

    // ---- stage 1: raw thermometer, falling edge ----
    logic [7:1] t_q;

    always_ff @(negedge CLKI or negedge rs2) begin
        if (!rs2) t_q <= '0;
        else      t_q <= T;
    end

    // ---- bubble correction: majority of each bit and its two neighbours ----
    logic [8:0] t_ext;         // t_ext[0] = 1 below the first threshold, t_ext[8] = 0 above the last
    logic [7:1] c;

    assign t_ext = {1'b0, t_q, 1'b1};

    always_comb begin
        for (int k = 1; k <= 7; k++)
            c[k] = (t_ext[k-1] & t_ext[k]) | (t_ext[k] & t_ext[k+1]) | (t_ext[k-1] & t_ext[k+1]);
    end

    // ---- ones count of the corrected code: 7 bits into 3 ----
    logic [2:0] n;

    always_comb begin
        n = '0;
        for (int k = 1; k <= 7; k++)
            n = n + {2'b00, c[k]};
    end

    // ---- stage 2: binary code, falling edge one cycle later ----
    logic [2:0] n_q;

    always_ff @(negedge CLKI or negedge rs2) begin
        if (!rs2) n_q <= '0;
        else      n_q <= n;
    end

    // ---- stage 3: retimed onto the rising edge ----
    always_ff @(posedge CLKI or negedge rs2) begin
        if (!rs2) D <= '0;
        else      D <= n_q;
    end

endmodule
