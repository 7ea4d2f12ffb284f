* case2_probe_all4_tt.sp  waveforms of tt, four evaluating loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells.sp
.param vdd=1.8
.temp 25
.option method=gear
Vclk CLK 0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 10n 0)
Vhi  HI  0 {vdd}
Vp P 0 {vdd}
Xd CLK HI D P 0 dbuf_tw
Xl1 CLK HI D Z1 P 0 and2_tw
Xl2 CLK HI D Z2 P 0 and2_tw
Xl3 CLK HI D Z3 P 0 and2_tw
Xl4 CLK HI D Z4 P 0 and2_tw
C1 Z1 0 2f
C2 Z2 0 2f
C3 Z3 0 2f
C4 Z4 0 2f
.control
set num_threads=1
tran 1p 10n 0 2p
wrdata case2_probe_all4_tt.txt v(clk) v(xd.x) v(d) v(xl1.x) v(xl1.n1) v(xl1.f) v(z1) i(vp)
.endc
.end
