* rx_pad bench: capacitance at the pad, leakage and clamp voltages, at one corner.
* Corner lines: tt 1.8 V 27 C (as written); ss: lib ss, vdd=1.71, temp 100; ff: lib ff, vdd=1.89, temp 0.
* X1: PAD driven from a 50 ohm bench source (the channel's impedance) at the input common mode
* that rx_term sets, 9/13 of VDD (1.246 V at tt), with an AC unit; INT loaded by the termination's
* half, a 50 ohm kit poly resistor (res_high_po, 4 x 5.73 um x 2.25 um, the same as in rx_term) to
* a node at that common mode standing for rx_term's AC-grounded centre tap. Zero-volt sources Vmp, Vmi sense the current into PAD and the
* current out of INT.
* Figures (AC at 1 GHz, C = imag(I)/(2 pi f V)):
*   pad_cap_ff     the block's own capacitance at PAD: imag(I(PAD) - I(INT)) / (2 pi f V(PAD))
*   pad_in_cap_ff  the capacitance seen into PAD with the load behind INT: imag(I(PAD)) / (...)
*   pad_int_ohm    the resistance from PAD to INT (DC)
*   pad_leak_na    DC current into PAD at the common mode, diodes only (INT current subtracted)
*   pad_vcm_v      V(PAD) at the operating point
* X2: PAD forced by a bench current source, INT open: clamp voltages at +10 mA and -10 mA
* (pad_clamp_hi_v: PAD above VDD through D2; pad_clamp_lo_v: PAD below VSS through D1).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/rx_pad.spice
.param vdd=1.8
.temp 27
.param vcm={vdd*9/13}

Vdd vdd 0 {vdd}
* source: the common mode, 50 ohm
Vs src 0 dc {vcm} ac 1
Rs src pads 50
Vmp pads pad 0
X1 pad int vdd 0 rx_pad
Vmi int intl 0
* load: half of rx_term to its centre tap (kit poly, 50 ohm), centre tap held at the common mode
XRL intl ct 0 sky130_fd_pr__res_high_po W=5.73 L=2.25 mult=4 m=4
Vct ct 0 dc {vcm}

* clamp instance
Iz 0 pad2 dc 0
X2 pad2 int2 vdd 0 rx_pad

.control
set num_threads=1
let ok = 1
op
let ileak = (i(Vmp) - i(Vmi)) / 1n
let rint = (v(pad) - v(int)) / i(Vmi)
let vpad_op = v(pad)
echo "pad_int_ohm = $&rint"
echo "pad_leak_na = $&ileak"
echo "pad_vcm_v = $&vpad_op"

ac lin 3 0.9e9 1.1e9
let yblk = (i(Vmp) - i(Vmi)) / v(pad)
let yin = i(Vmp) / v(pad)
let cblk = imag(yblk) / (2 * pi * frequency) / 1f
let cin = imag(yin) / (2 * pi * frequency) / 1f
let cpf = -1
meas ac cpf find cblk at=1e9
let cinf = -1
meas ac cinf find cin at=1e9
if cpf < 0 or cinf < 0
  let ok = 0
end
echo "pad_cap_ff = $&cpf"
echo "pad_in_cap_ff = $&cinf"

dc Iz -10m 10m 20m
let vlo = v(pad2)[0]
let vhi = v(pad2)[1]
if vhi < v(vdd)[0] or vlo > 0
  let ok = 0
end
echo "pad_clamp_hi_v = $&vhi"
echo "pad_clamp_lo_v = $&vlo"
echo "pad_measures_ok = $&ok"
if ok = 0
  echo "rx_pad_tb: a measurement failed"
  quit 1
end
quit 0
.endc
.end
