"""Candidate termination netlists for the sizing study: trim legs built from one resistor
segment (series strings below bit 2, parallel copies above), PMOS switches scaled per unit."""

import argparse
import pathlib

NG = 1
ALWAYS = 0


def mos(name, d, g, s, b, kind, w, m=1, ng=1):
    if ng == 1:
        return (f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:.4g}u l=0.13u m={m} "
                f"ad={0.34 * w:.4g}p as={0.34 * w:.4g}p pd={2 * (w + 0.34):.4g}u ps={2 * (w + 0.34):.4g}u")
    finger = w / ng
    drains = ng // 2
    inner_sources = ng // 2 - 1
    ad = drains * finger * 0.38
    pd = drains * 2 * (finger + 0.38)
    as_ = inner_sources * finger * 0.38 + 2 * finger * 0.34
    ps = inner_sources * 2 * (finger + 0.38) + 2 * 2 * (finger + 0.34)
    return (f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:.4g}u l=0.13u ng={ng} m={m} "
            f"ad={ad:.4g}p as={as_:.4g}p pd={pd:.4g}u ps={ps:.4g}u")


def netlist(length, seg_w, fixed_w, sw_unit, sw_finger, leg_wire, fixed_sw=0.0):
    out = [".subckt term term5 term4 term3 term2 term1 term0 padp padn vdd vss"]
    for k in range(6):
        out.append(mos(f"xmn{k}", f"gate{k}", f"term{k}", "vss", "vss", "nmos", 1.0))
        out.append(mos(f"xmp{k}", f"gate{k}", f"term{k}", "vdd", "vdd", "pmos", 2.0))
        out.append(f"xcw_gate{k} gate{k} vss cparasitic c=10f")
    for side in ("p", "n"):
        pad = f"pad{side}"
        if fixed_sw:
            out.append(mos(f"xsw_{side}f", f"head_{side}f", "vss", "vdd", "vdd", "pmos", sw_finger,
                           max(1, round(fixed_sw / sw_finger))))
            out.append(f"xr{side}_fixed head_{side}f {pad} vss rppd w={fixed_w}u l={length}u")
        else:
            out.append(f"xr{side}_fixed vdd {pad} vss rppd w={fixed_w}u l={length}u")
        if ALWAYS:
            out.append(mos(f"xsw_{side}a", f"leg_{side}a", "vss", "vdd", "vdd", "pmos", 2 * sw_finger,
                           round(ALWAYS * sw_unit / sw_finger / 2), ng=2))
            out.append(f"xr{side}_{side}a {f'leg_{side}a'} {pad} vss rppd w={seg_w}u l={length}u m={ALWAYS // 4}")
            out.append(f"xcw_leg_{side}a leg_{side}a vss cparasitic c={leg_wire}f")
        for k in range(6):
            units = 1 << k
            width = units * sw_unit
            if width >= 2 * sw_finger and NG == 2:
                out.append(mos(f"xsw_{side}{k}", f"leg_{side}{k}", f"gate{k}", "vdd", "vdd", "pmos",
                               2 * sw_finger, round(width / sw_finger / 2), ng=2))
            elif width >= sw_finger:
                out.append(mos(f"xsw_{side}{k}", f"leg_{side}{k}", f"gate{k}", "vdd", "vdd", "pmos",
                               sw_finger, round(width / sw_finger)))
            else:
                out.append(mos(f"xsw_{side}{k}", f"leg_{side}{k}", f"gate{k}", "vdd", "vdd", "pmos", width))
            series = {0: 4, 1: 2}.get(k, 1)
            copies = max(1, units // 4)
            node = f"leg_{side}{k}"
            for index in range(series):
                nxt = pad if index == series - 1 else f"s_{side}{k}_{index}"
                out.append(f"xr{side}_{side}{k}_{index} {node} {nxt} vss rppd w={seg_w}u l={length}u m={copies}")
                node = nxt
            out.append(f"xcw_leg_{side}{k} leg_{side}{k} vss cparasitic c={leg_wire}f")
        out.append(f"xcw_{pad} {pad} vss cparasitic c=8f")
    out.append(".ends term")
    return "\n".join(out) + "\n"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--length", type=float, default=4.25)
    ap.add_argument("--seg-w", type=float, default=0.5)
    ap.add_argument("--fixed-w", type=float, default=20)
    ap.add_argument("--sw-unit", type=float, default=2.5)
    ap.add_argument("--sw-finger", type=float, default=2.5)
    ap.add_argument("--leg-wire", type=float, default=2)
    ap.add_argument("--fixed-sw", type=float, default=0.0)
    ap.add_argument("--ng", type=int, default=1)
    ap.add_argument("--always", type=int, default=0)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    global NG, ALWAYS
    NG = a.ng
    ALWAYS = a.always
    path = pathlib.Path(a.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(a.length, a.seg_w, a.fixed_w, a.sw_unit, a.sw_finger, a.leg_wire, a.fixed_sw))


if __name__ == "__main__":
    main()
