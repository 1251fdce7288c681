# Slice variant `slice_k1`: the slices k = +-1, cells slice_k1,
# preamp_k1, latch_k1. Sizes of spice/preamp_k1.spice, one value a size; the keys
# are listed in layout/preamp.tcl; WSA is the main StrongARM's input-pair
# width (spice/strongarm.spice, strongarm_w2), layout/slice.tcl.
set sizes {
    W1   6.0
    NF1  2
    L1   0.35
    NT1  14
    NT2  9
    WT   2
    LT   0.5
    W2   5.1
    NF2  2
    L2   0.25
    WRS  2.85
    LRS  5.98
    WRX  1.41
    LRX  20.67
    WRL  0.35
    LRL  11.73
    WRF  0.35
    LRF  40.1
    KRL  3
    KRF  4
    BP   0.8
    CBW  2.1
    CBL  2.1
    WSA  2
}
