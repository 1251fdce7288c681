* adc_cin: input capacitance of VINP, from its AC admittance at 125 MHz. The
* whole ADC biased active at mid-scale with the clock low (every StrongARM in
* reset, as between decisions), VINN at AC ground behind its 50 ohm. The
* admittance is taken at the pin, behind the 50 ohm source: C = Im(Y)/(2 pi f).
.include benches/adc_fixture.inc
vinps VINPS 0 dc {vcm} ac 1
vinns VINNS 0 {vcm}
* MODE4 low: 3-bit mode, the code on the bench's D0..D2 (the macro's D[3:1]).
vm4 M4S 0 0
vpd PDS 0 0
.control
ac lin 1 125e6 125e6
let y = -i(vinps)/v(vinp)
let cin = imag(y)/(2*pi*125e6)
let cin_ff = cin*1e15
echo "cin_ff = $&cin_ff"
.endc
.end
