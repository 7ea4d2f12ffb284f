# ----------------------------------------------------------------------------
# dcth.py: DC noise threshold by slow ramp, twin less partner
# ----------------------------------------------------------------------------
# Usage: python3 dcth.py FINGERS[,FINGERS] [CORNER,...]
# CLK rises at 2 ns after a real precharge, the quiet inputs rise at 2.5 ns
# (inputs low in precharge), the noisy input ramps 0 to VDD over 1 us from
# 5 ns. The threshold is the noisy input where Z crosses VDD/2.
import sys
from lib import head, write, run_all, HERE

CORNERS = {"tt": (1.80, 25), "ss": (1.60, 100), "ff": (1.95, -40),
           "sf": (1.80, 25), "fs": (1.80, 25)}

# noisy-input cases: pins in port order, N = noisy, H = high, L = low
CASES = {
    "dbuf": {"A": "N"},
    "and2": {"A": "NH", "B": "HN"},
    "ao21": {"A1": "NHL", "A2": "HNL", "B1_00": "LLN", "B1_10": "HLN", "B1_01": "LHN"},
    "maj3": {"A_10": "NHL", "A_01": "NLH", "B_10": "HNL", "B_01": "LNH",
             "C_10": "HLN", "C_01": "LHN"},
}

def deck(pair, fingers, corner):
    vdd, temp = CORNERS[corner]
    name = f"dcth_{pair}_f{fingers}_{corner}"
    lines = [head(name, corner, vdd, temp, fingers),
             "VPWR vpwr 0 {vdd}",
             "VCLK clk 0 PWL(0 0 2n 0 2.1n {vdd})",
             "VHI hi 0 PWL(0 0 2.5n 0 2.6n {vdd})",
             "VN noisy 0 PWL(0 0 5n 0 1005n {vdd})"]
    probes = []
    for form in ("tw", "cv"):
        for case, pattern in CASES[pair].items():
            tag = f"{form}_{case}"
            pins = " ".join({"N": "noisy", "H": "hi", "L": "0"}[p] for p in pattern)
            lines.append(f"X{tag} clk {pins} z_{tag} vpwr 0 vpwr 0 utd_{pair}_{form}_1")
            lines.append(f"C{tag} z_{tag} 0 2f")
            probes.append(tag)
    control = [".control", "set num_threads=1", "tran 0.1n 1010n 0 0.5n"]
    for tag in probes:
        control.append(f"meas tran th_{tag} find v(noisy) when v(z_{tag})={{vdd/2}} rise=1".replace("{vdd/2}", str(vdd / 2)))
        control.append(f"meas tran xpre_{tag} find v(x{tag}.x) at=2n")
    control += [".endc", ".end"]
    return write(f"{HERE}/decks/dcth/{name}.sp", "\n".join(lines + control) + "\n")

def margins(results, pair, fingers, corner):
    r = results[deck_paths[(pair, fingers, corner)]]
    least = {}
    for form in ("tw", "cv"):
        values = {case: r.get(f"th_{form}_{case}".lower()) for case in CASES[pair]}
        least[form] = min(values.items(), key=lambda kv: kv[1] if kv[1] is not None else -1)
        least[form + "_all"] = values
        least[form + "_xpre"] = min(r.get(f"xpre_{form}_{c}".lower(), 0) for c in CASES[pair])
    return least

if __name__ == "__main__":
    fingers_list = [int(f) for f in sys.argv[1].split(",")]
    corners = sys.argv[2].split(",") if len(sys.argv) > 2 else list(CORNERS)
    pairs = sys.argv[3].split(",") if len(sys.argv) > 3 else list(CASES)
    deck_paths = {(p, f, c): deck(p, f, c) for p in pairs for f in fingers_list for c in corners}
    results = run_all(list(deck_paths.values()))
    print("pair fingers corner twin(least case) partner(least case) margin_mV xpre_min")
    for (p, f, c) in deck_paths:
        m = margins(results, p, f, c)
        tw, cv = m["tw"], m["cv"]
        margin = (tw[1] - cv[1]) * 1000 if tw[1] and cv[1] else float("nan")
        print(f"{p} f{f} {c} tw={tw[1]:.4f}({tw[0]}) cv={cv[1]:.4f}({cv[0]}) margin={margin:+.1f} "
              f"xpre={min(m['tw_xpre'], m['cv_xpre']):.3f}")
        print("   tw:", " ".join(f"{k}={v:.4f}" for k, v in m["tw_all"].items()))
        print("   cv:", " ".join(f"{k}={v:.4f}" for k, v in m["cv_all"].items()))
