* A bench-only stand-in for the DUT's decision, for tests/test_threshold_search.py: behavioural
* elements and ideal switches, never part of the IP. Its decision is known exactly:
*   threshold  V(INP) - V(INN) = th0 + th1*(V(VCODE) - mid) + kick*(2*V(PARK)/ptop - 1), V: a code
*              level as the bench sets it, and a load's park level (0 or ptop) that moves it by
*              +/-kick, as a load's decision moves the DUT's threshold by its kick-back,
*              plus drift*time (V/s), so that each clock edge has a threshold of its own and a
*              decision read at another edge than the one meant is found at another threshold
*   aperture   the input is tracked while CK is below vdd/2 and held from its rising crossing on
*              (10 ohm into 1 pF: a 10 ps track)
*   latch      ln - lp = 0.9*tanh(g*held*exp(t/tau)), t from the rising crossing; linear for
*              inputs well under 1/g (1 mV for g = 1000), saturating beyond, as a StrongARM's pair
*   decision   QP = vdd while ln > lp, taken while CK is high and held while it is low
* Nets as the sampler bench reads them: xdut.qp, the latch pair xdut.xsa.ln / xdut.xsa.lp, and
* xdut.trp / xdut.trn (which the bench saves; here 1 kohm to ground, carrying nothing).
.subckt behav_dut INP INN CK VCODE PARK VDD VSS th0=0 th1=1e-3 mid=16 kick=0 ptop=127 g=1000 tau=50e-12 drift=0
bck cklow 0 v = v(vdd) - v(ck)
bin ein 0 v = v(inp) - v(inn) - ({th0} + {th1}*(v(vcode) - {mid}) + {kick}*(2*v(park)/{ptop} - 1) + {drift}*time)
* track while CK is low (cklow above vdd/2), hold while it is high
s1 ein held cklow 0 swtrack
chold held 0 1p
* time since CK's rising crossing, 1 V a ns, reset while CK is low
bramp 0 ramp i = v(ck) > v(vdd)/2 ? 1e-3 : 0
s2 ramp 0 cklow 0 swtrack
cramp ramp 0 1p
xsa held ramp CK qp VDD sa_behav g={g} tau={tau}
rtrp trp 0 1k
rtrn trn 0 1k
.model swtrack sw vt=0.9 vh=0.01 ron=10 roff=1e12
.ends behav_dut

.subckt sa_behav HELD RAMP CK QP VDD g=1000 tau=50e-12
bln ln 0 v = 0.9 + 0.45*tanh({g}*v(held)*exp(v(ramp)*1e-9/{tau}))
blp lp 0 v = 0.9 - 0.45*tanh({g}*v(held)*exp(v(ramp)*1e-9/{tau}))
* the decision: taken while CK is high, held while it is low
bdec dec 0 v = v(ln) > v(lp) ? v(vdd) : 0
s3 dec qd ck 0 swdec
cqd qd 0 1p
bqp qp 0 v = v(qd)
.model swdec sw vt=0.9 vh=0.01 ron=10 roff=1e12
.ends sa_behav
