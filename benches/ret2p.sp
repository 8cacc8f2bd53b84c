* ret2p: RETDFF2P_X1 keeps each value in its balloon while VDD is off, and restores it

* TIMING
* The VDDB current settles only as the nodes inside the write stacks, which the
* VDD ramp leaves off their DC levels, move by leakage. tests/test_ret2p.py holds
* a 2 ms hold to within 0.1% of this one.
.param hold=5m ramp=1u edge=100p tail={hold/5}
.param sleep0={30n + ramp} wake0={sleep0 + hold + ramp}
.param start1={wake0 + 60n} sleep1={start1 + 30n + ramp} wake1={sleep1 + hold + ramp}

* Gear integration, because trapezoidal steps on an unresolved VDD ramp once turned
* the balloon over on waking. tests/test_ret2p.py holds the two methods together.
.option method=gear

xdut clk d q save restore vdd 0 vddb RETDFF2P_X1
cq q 0 2f

* SUPPLIES
vvddb vddb 0 {vdd}
* VDD ramps in ten steps, whose corners bound the time step, so that the waking
* register is resolved.
vvdd vdd 0 pwl(0 {vdd}
+ {sleep0 - ramp} {vdd} {sleep0 - 0.9 * ramp} {0.9 * vdd} {sleep0 - 0.8 * ramp} {0.8 * vdd} {sleep0 - 0.7 * ramp} {0.7 * vdd} {sleep0 - 0.6 * ramp} {0.6 * vdd} {sleep0 - 0.5 * ramp} {0.5 * vdd}
+ {sleep0 - 0.4 * ramp} {0.4 * vdd} {sleep0 - 0.3 * ramp} {0.3 * vdd} {sleep0 - 0.2 * ramp} {0.2 * vdd} {sleep0 - 0.1 * ramp} {0.1 * vdd} {sleep0} 0
+ {wake0 - ramp} 0 {wake0 - 0.9 * ramp} {0.1 * vdd} {wake0 - 0.8 * ramp} {0.2 * vdd} {wake0 - 0.7 * ramp} {0.3 * vdd} {wake0 - 0.6 * ramp} {0.4 * vdd} {wake0 - 0.5 * ramp} {0.5 * vdd}
+ {wake0 - 0.4 * ramp} {0.6 * vdd} {wake0 - 0.3 * ramp} {0.7 * vdd} {wake0 - 0.2 * ramp} {0.8 * vdd} {wake0 - 0.1 * ramp} {0.9 * vdd} {wake0} {vdd}
+ {sleep1 - ramp} {vdd} {sleep1 - 0.9 * ramp} {0.9 * vdd} {sleep1 - 0.8 * ramp} {0.8 * vdd} {sleep1 - 0.7 * ramp} {0.7 * vdd} {sleep1 - 0.6 * ramp} {0.6 * vdd} {sleep1 - 0.5 * ramp} {0.5 * vdd}
+ {sleep1 - 0.4 * ramp} {0.4 * vdd} {sleep1 - 0.3 * ramp} {0.3 * vdd} {sleep1 - 0.2 * ramp} {0.2 * vdd} {sleep1 - 0.1 * ramp} {0.1 * vdd} {sleep1} 0
+ {wake1 - ramp} 0 {wake1 - 0.9 * ramp} {0.1 * vdd} {wake1 - 0.8 * ramp} {0.2 * vdd} {wake1 - 0.7 * ramp} {0.3 * vdd} {wake1 - 0.6 * ramp} {0.4 * vdd} {wake1 - 0.5 * ramp} {0.5 * vdd}
+ {wake1 - 0.4 * ramp} {0.6 * vdd} {wake1 - 0.3 * ramp} {0.7 * vdd} {wake1 - 0.2 * ramp} {0.8 * vdd} {wake1 - 0.1 * ramp} {0.9 * vdd} {wake1} {vdd})

* INPUTS, EACH VALUE SAVED, SLEPT ON, OVERWRITTEN AND RESTORED
vd d 0 pwl(0 0
+ {wake0 + 20n} 0 {wake0 + 20n + edge} {vdd} {wake0 + 45n} {vdd} {wake0 + 45n + edge} 0
+ {start1} 0 {start1 + edge} {vdd} {start1 + 25n} {vdd} {start1 + 25n + edge} 0)
vclk clk 0 pwl(0 0
+ {5n} 0 {5n + edge} {vdd} {10n} {vdd} {10n + edge} 0
+ {wake0 + 25n} 0 {wake0 + 25n + edge} {vdd} {wake0 + 30n} {vdd} {wake0 + 30n + edge} 0
+ {start1 + 5n} 0 {start1 + 5n + edge} {vdd} {start1 + 10n} {vdd} {start1 + 10n + edge} 0
+ {wake1 + 25n} 0 {wake1 + 25n + edge} {vdd} {wake1 + 30n} {vdd} {wake1 + 30n + edge} 0)
vsave save 0 pwl(0 0
+ {15n} 0 {15n + edge} {vdd} {20n} {vdd} {20n + edge} 0
+ {start1 + 15n} 0 {start1 + 15n + edge} {vdd} {start1 + 20n} {vdd} {start1 + 20n + edge} 0)
vrestore restore 0 pwl(0 0
+ {wake0 + 35n} 0 {wake0 + 35n + edge} {vdd} {wake0 + 40n} {vdd} {wake0 + 40n + edge} 0
+ {wake1 + 35n} 0 {wake1 + 35n + edge} {vdd} {wake1 + 40n} {vdd} {wake1 + 40n + edge} 0)

.tran 1n {wake1 + 60n} 0 {hold/200}

* FIGURES OF EACH SAVED VALUE
.meas tran sleep0_amps avg i(vvddb) from={sleep0 + hold - tail} to={sleep0 + hold}
.meas tran sleep1_amps avg i(vvddb) from={sleep1 + hold - tail} to={sleep1 + hold}
.meas tran bal_n0 find v(xdut.bal_n) at={sleep0 + hold}
.meas tran bal1 find v(xdut.bal) at={sleep1 + hold}
.meas tran before0 find v(q) at={wake0 + 34n}
.meas tran before1 find v(q) at={wake1 + 34n}
.meas tran q0 find v(q) at={wake0 + 55n}
.meas tran q1 find v(q) at={wake1 + 55n}

* A low Q settles within microvolts of VSS, on either side as the steps fall,
* so the figure is its distance from the rail.
.meas tran q0_frac param='abs(q0) / vdd'
.meas tran q1_frac param='q1 / vdd'
.meas tran sleep0_pa param='-sleep0_amps * 1e12'
.meas tran sleep1_pa param='-sleep1_amps * 1e12'
* The node that holds the saved value high, so that a balloon that turned over in its sleep fails
.meas tran hold0_frac param='bal_n0 / vdd'
.meas tran hold1_frac param='bal1 / vdd'
* Q just before RESTORE, which must hold the complement, so that no restore can pass by doing nothing
.meas tran before0_frac param='before0 / vdd'
.meas tran before1_frac param='before1 / vdd'
.end
