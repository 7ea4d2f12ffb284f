"""Change 2: output pull-up as 1 x 3.0, 3 x 1.0, 4 x 0.75 um (pre-layout, no ad/as).
(a) Idsat |Vgs|=|Vds|=VDD and at |Vds|=VDD/2; (b) dbuf_tw CLK->Z evaluate delay into an
identical cell's A (plus 2 fF), pull-up replaced in both driver and load."""
import sys
from run import deck, runall, CORNERS
variants = {"1x3.0": (1, 3.0), "3x1.0": (3, 1.0), "4x0.75": (4, 0.75), "2x1.5": (2, 1.5)}
sub = ""
for n, (m, w) in variants.items():
    nm = n.replace(".", "p")
    fingers = "\n".join(f"Xu{i} Z X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={w} l=0.15" for i in range(m))
    sub += f""".subckt dtw_{nm} CLK A Z VPWR VGND VPB VNB
Xprecharge X CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkeeper X Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
{fingers}
Xpulldown Z X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinput X A F VNB sky130_fd_pr__nfet_01v8 w=0.525 l=0.15
Xfoot F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.525 l=0.15
Xtwin A X F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""
open("pullup_variants.cdl", "w").write(sub)
fns = {}
for c in sys.argv[1].split(","):
    vdd = CORNERS[c][0]
    for n, (m, w) in variants.items():
        nm = n.replace(".", "p")
        fing = "\n".join(f"Xp{i} D 0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={w} l=0.15" for i in range(m))
        body = f"VD D 0 0\n{fing}\n.include pullup_variants.cdl\n" + \
            f"""VCLK CLK 0 PWL(0 0 2n 0 2.1n {vdd})
VA A 0 {vdd}
X1 CLK A Z VPWR 0 VPWR 0 dtw_{nm}
X2 CLK Z Z2 VPWR 0 VPWR 0 dtw_{nm}
CL Z2 0 2f"""
        ctl = f"""op
let idsat = -i(vd)
print idsat
alter VD dc={vdd/2}
op
let idhalf = -i(vd)
print idhalf
tran 1p 5n
meas tran tdz trig v(clk) val={vdd/2} rise=1 targ v(z) val={vdd/2} rise=1
meas tran tdz2 trig v(clk) val={vdd/2} rise=1 targ v(z2) val={vdd/2} rise=1
print tdz tdz2"""
        fns[(n, c)] = deck(f"pullup_{nm}", c, body, ctl)
res = runall(list(fns.values()))
for (n, c), fn in fns.items():
    r = res[fn]; g = lambda k: r.get(k, float('nan'))
    print(f"{c} {n:7s} Id(Vds=VDD)={g('idsat')*1e6:7.1f} uA Id(Vds=VDD/2)={g('idhalf')*1e6:7.1f} uA  CLK->Z {g('tdz')*1e12:6.1f} ps  CLK->Z2 {g('tdz2')*1e12:6.1f} ps {r.get('_failed','')}")
