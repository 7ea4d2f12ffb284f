* ------------------------------------------------------------------
* case1_ss.sp  precharge with a static high input
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include cells.sp
.param vdd=1.6
.temp 100
.option method=gear

* clock: precharge 0-2 ns, evaluate 2-7 ns, precharge 7-12 ns
* X, Z and currents are taken over the last 1 ns of precharge
Vclk CLK 0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 12n 0)

* ==================================================================
* or2_tw, A=1 B=0 ideal
* ==================================================================
Vp1  P1  0 {vdd}
Va1  A1  0 {vdd}
Vb1  B1  0 0
X1   CLK A1 B1 Z1 P1 0 or2_tw
C1   Z1 0 2f

* ==================================================================
* or2_tw, A=1 ideal, B low from kit-like inverter
* ==================================================================
Vp2  P2  0 {vdd}
Vd2  D2  0 {vdd}
Va2  A2  0 {vdd}
Vi2  I2  0 {vdd}
Xinv2 I2 B2 D2 0 kinv
X2   CLK A2 B2 Z2 P2 0 or2_tw
C2   Z2 0 2f

* ==================================================================
* or2_cv, A=1 B=0 ideal
* ==================================================================
Vp3  P3  0 {vdd}
Va3  A3  0 {vdd}
Vb3  B3  0 0
X3   CLK A3 B3 Z3 P3 0 or2_cv
C3   Z3 0 2f

* ==================================================================
* or2_tw, A=0 B=0 ideal
* ==================================================================
Vp4  P4  0 {vdd}
Va4  A4  0 0
Vb4  B4  0 0
X4   CLK A4 B4 Z4 P4 0 or2_tw
C4   Z4 0 2f

* ==================================================================
* ao21_tw, A1=A2=1 B1=0 ideal
* ==================================================================
Vp5  P5  0 {vdd}
Va5  A5  0 {vdd}
Vc5  C5  0 {vdd}
Vb5  B5  0 0
X5   CLK A5 C5 B5 Z5 P5 0 ao21_tw
C5z  Z5 0 2f

* ==================================================================
* ao21_cv, A1=A2=1 B1=0 ideal
* ==================================================================
Vp6  P6  0 {vdd}
Va6  A6  0 {vdd}
Vc6  C6  0 {vdd}
Vb6  B6  0 0
X6   CLK A6 C6 B6 Z6 P6 0 ao21_cv
C6z  Z6 0 2f

* ==================================================================
* or2_tw, A=1 and B=0 both from kit-like inverters
* ==================================================================
Vp7  P7  0 {vdd}
Vd7  D7  0 {vdd}
Vi7a I7A 0 0
Vi7b I7B 0 {vdd}
Xinv7a I7A A7 D7 0 kinv
Xinv7b I7B B7 D7 0 kinv
X7   CLK A7 B7 Z7 P7 0 or2_tw
C7   Z7 0 2f

.control
set num_threads=1
tran 1p 12n 0 2p
meas tran x1 find v(x1.x) at=11.99n
meas tran z1 find v(z1) at=11.99n
meas tran i1 avg i(vp1) from=11n to=12n
meas tran ia1 avg i(va1) from=11n to=12n
meas tran ib1 avg i(vb1) from=11n to=12n
meas tran f1 find v(x1.f) at=11.99n
meas tran x2 find v(x2.x) at=11.99n
meas tran z2 find v(z2) at=11.99n
meas tran i2 avg i(vp2) from=11n to=12n
meas tran ia2 avg i(va2) from=11n to=12n
meas tran id2 avg i(vd2) from=11n to=12n
meas tran b2 find v(b2) at=11.99n
meas tran x3 find v(x3.x) at=11.99n
meas tran z3 find v(z3) at=11.99n
meas tran i3 avg i(vp3) from=11n to=12n
meas tran x4 find v(x4.x) at=11.99n
meas tran z4 find v(z4) at=11.99n
meas tran i4 avg i(vp4) from=11n to=12n
meas tran x5 find v(x5.x) at=11.99n
meas tran z5 find v(z5) at=11.99n
meas tran i5 avg i(vp5) from=11n to=12n
meas tran ia5 avg i(va5) from=11n to=12n
meas tran ic5 avg i(vc5) from=11n to=12n
meas tran ib5 avg i(vb5) from=11n to=12n
meas tran x6 find v(x6.x) at=11.99n
meas tran z6 find v(z6) at=11.99n
meas tran i6 avg i(vp6) from=11n to=12n
meas tran x7 find v(x7.x) at=11.99n
meas tran z7 find v(z7) at=11.99n
meas tran i7 avg i(vp7) from=11n to=12n
meas tran id7 avg i(vd7) from=11n to=12n
meas tran a7 find v(a7) at=11.99n
meas tran b7 find v(b7) at=11.99n
meas tran x1p find v(x1.x) at=1.9n
meas tran i1p avg i(vp1) from=1n to=1.9n
.endc
.end
