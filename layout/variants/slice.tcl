# Slice variant `slice`: the outer slices (k = +-3), cells slice, preamp,
# latch. Sizes of spice/preamp.spice, one value a size; the keys
# are listed in layout/preamp.tcl; WSA is the main StrongARM's input-pair
# width (spice/strongarm.spice, strongarm_w3), layout/slice.tcl.
set sizes {
    W1   11.2
    NF1  2
    L1   0.35
    NT1  33
    NT2  22
    WT   2
    LT   0.5
    W2   12.6
    NF2  2
    L2   0.25
    WRS  2.85
    LRS  7.51
    WRX  2.85
    LRX  18.91
    WRL  0.35
    LRL  4.44
    WRF  0.35
    LRF  79.03
    KRL  1
    KRF  8
    BP   0.8
    CBW  2
    CBL  2
    WSA  3
}
