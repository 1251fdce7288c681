# Slice variant `slice`: the outer slices (k = +-3), cells slice, preamp,
# latch. Sizes of spice/preamp.spice, one value a size; the keys are listed
# in layout/preamp.tcl.
set sizes {
    W1   7.5
    NF1  2
    L1   0.35
    NT1  22
    NT2  14
    WT   2
    LT   0.5
    W2   8
    NF2  2
    L2   0.25
    WRS  2.85
    LRS  11.9
    WRX  1.41
    LRX  13.75
    WRL  0.35
    LRL  7.52
    WRF  0.35
    LRF  118.85
    KRL  3
    KRF  14
    BP   0.8
    CBW  0
    CBL  0
}
