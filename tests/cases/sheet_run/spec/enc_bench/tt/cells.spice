* The cells of bench enc_bench