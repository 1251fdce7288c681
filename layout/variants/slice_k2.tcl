# Slice variant `slice_k2`: the slices k = +-2, cells slice_k2, preamp_k2,
# latch_k2. Sizes of spice/preamp_k2.spice, one value a size; the keys
# are listed in layout/preamp.tcl; WSA is the main StrongARM's input-pair
# width (spice/strongarm.spice, strongarm_w2), layout/slice.tcl.
set sizes {
    W1   7.5
    NF1  2
    L1   0.35
    NT1  22
    NT2  14
    WT   2
    LT   0.5
    W2   8.0
    NF2  2
    L2   0.25
    WRS  2.85
    LRS  7.29
    WRX  1.41
    LRX  12.71
    WRL  0.35
    LRL  7.19
    WRF  0.35
    LRF  58.85
    KRL  3
    KRF  6
    BP   0.8
    CBW  2.2
    CBL  2.2
    WSA  2
}
