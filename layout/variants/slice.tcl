# Slice variant `slice`: the outer slices (k = +-3), cells slice, preamp,
# latch. Sizes of spice/preamp.spice, one value a size; the keys
# are listed in layout/preamp.tcl.
set sizes {
    W1   10.6
    NF1  2
    L1   0.35
    NT1  31
    NT2  20
    WT   2
    LT   0.5
    W2   11.4
    NF2  2
    L2   0.25
    WRS  2.85
    LRS  8.08
    WRX  2.85
    LRX  20.21
    WRL  0.35
    LRL  4.98
    WRF  0.35
    LRF  84.2
    KRL  1
    KRF  10
    BP   0.8
    CBW  2
    CBL  2
}
