* drive_maj3_1: utd_maj3_tw_1 with each input driven by a utd_dbuf_cv_1
* ----------------------------------------------------------------------------
* drive_maj3_1.sp  maj3 twin evaluate from library-driven inputs
* ----------------------------------------------------------------------------

* supplies
VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* clock from a 100 ps source through the kit's clkbuf_4, 30 ns period
VCLK clk_src 0 PULSE(0 {vdd} 15n 100p 100p 14.9n 30n)
Xclk clk_src vgnd vgnd vpwr vpwr clk sky130_fd_sc_hd__clkbuf_4

* dbuf inputs, rising from 0.1 to 0.9 ns into evaluate and falling 0.2 ns
* into precharge, with the vectors AB, AC, BC and ABC in the evaluates that
* start at 15, 45, 75 and 105 ns
VA a_in 0 PWL(0 0 15.1n 0 15.9n {vdd} 30.2n {vdd} 30.3n 0 45.1n 0 45.9n {vdd} 60.2n {vdd} 60.3n 0
+             105.1n 0 105.9n {vdd} 120.2n {vdd} 120.3n 0)
VB b_in 0 PWL(0 0 15.1n 0 15.9n {vdd} 30.2n {vdd} 30.3n 0 75.1n 0 75.9n {vdd} 90.2n {vdd} 90.3n 0
+             105.1n 0 105.9n {vdd} 120.2n {vdd} 120.3n 0)
VC c_in 0 PWL(0 0 45.1n 0 45.9n {vdd} 60.2n {vdd} 60.3n 0 75.1n 0 75.9n {vdd} 90.2n {vdd} 90.3n 0
+             105.1n 0 105.9n {vdd} 120.2n {vdd} 120.3n 0)

* B of the load, high in every evaluate
VLB lb 0 PULSE(0 {vdd} 15.1n 800p 100p 14.3n 30n)

* input drivers, cell under test and its load
Xda   clk a_in a  vpwr vgnd vpwr vgnd utd_dbuf_cv_1
Xdb   clk b_in b  vpwr vgnd vpwr vgnd utd_dbuf_cv_1
Xdc   clk c_in c  vpwr vgnd vpwr vgnd utd_dbuf_cv_1
Xdut  clk a b c z    vpwr vgnd vpwr vgnd utd_maj3_tw_1
Xload clk z lb vgnd zl vpwr vgnd vpwr vgnd utd_maj3_tw_1

.tran 0.1n 121n

.control
run

* Z at the end of each evaluate, as a share of VDD
meas tran supply find v(vpwr) at=1n
meas tran v_ab  find v(z) at=29.9n
meas tran v_ac  find v(z) at=59.9n
meas tran v_bc  find v(z) at=89.9n
meas tran v_abc find v(z) at=119.9n
let z_ab  = v_ab / supply
let z_ac  = v_ac / supply
let z_bc  = v_bc / supply
let z_abc = v_abc / supply
let z_min = z_ab
if z_ac < z_min
  let z_min = z_ac
end
if z_bc < z_min
  let z_min = z_bc
end
if z_abc < z_min
  let z_min = z_abc
end
print z_ab z_ac z_bc z_abc z_min

* Time in ns from the clock source edge to Z at 90 % of VDD. A measure that
* finds no such crossing in its evaluate leaves its zero, and no time is
* printed for that vector.
let high  = 0.9 * supply
let e_ab  = 0
let e_ac  = 0
let e_bc  = 0
let e_abc = 0
meas tran e_ab  when v(z)=$&high rise=1 from=15n  to=30n
meas tran e_ac  when v(z)=$&high rise=1 from=45n  to=60n
meas tran e_bc  when v(z)=$&high rise=1 from=75n  to=90n
meas tran e_abc when v(z)=$&high rise=1 from=105n to=120n
if e_ab > 0
  let t_ab = (e_ab - 15n) * 1e9
  print t_ab
end
if e_ac > 0
  let t_ac = (e_ac - 45n) * 1e9
  print t_ac
end
if e_bc > 0
  let t_bc = (e_bc - 75n) * 1e9
  print t_bc
end
if e_abc > 0
  let t_abc = (e_abc - 105n) * 1e9
  print t_abc
end
.endc
.end
