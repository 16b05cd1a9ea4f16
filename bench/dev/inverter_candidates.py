import sys
N_ = "sky130_fd_pr__nfet_01v8_lvt"; P_ = "sky130_fd_pr__pfet_01v8_lvt"
cands = {
 "reg": ("sky130_fd_pr__nfet_01v8", 1.26, 0.5, "sky130_fd_pr__pfet_01v8", 5.04, 0.5),
 "e": (N_, 2.0, 0.5, P_, 4.0, 0.5),
 "g": (N_, 3.0, 0.5, P_, 0.84, 2.0),
 "h": (N_, 4.0, 0.5, P_, 1.0, 1.0),
 "j": (N_, 3.0, 0.5, P_, 2.0, 0.5),
 "k": (N_, 2.0, 0.5, P_, 1.0, 0.5),
 "l": (N_, 4.0, 0.5, P_, 2.0, 0.5),
 "m": (N_, 3.0, 0.35, P_, 2.0, 0.35),
}
N = 40
def geo(w):
    a = round(w*0.29, 3); p = round(2*w+0.58, 3)
    return f"ad={a} as={a} pd={p} ps={p}"
def inv(t, i, o, s, c):
    nm, wn, ln, pm, wp, lp = c
    return [f"xn{t} {o} {i} {s} 0 {nm} w={wn} l={ln} {geo(wn)}",
            f"xp{t} {o} {i} u{t} vdd {pm} w={wp} l={lp} {geo(wp)}",
            f"xe{t} u{t} 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 {geo(2.52)}"]
L = ["threshold inverter candidates", "", "vdd vdd 0 {vdd}", "vx x 0 0.7", ""]
for name, c in cands.items():
    for k in range(N):
        L += inv(f"{name}{k}", f"o{name}{k}", f"o{name}{k}", "0", c)
    for tag, lvl in (("h", "{vdd/2}"), ("t", "{vdd}"), ("z", "0")):
        L += inv(f"{name}{tag}", "x", f"o{name}{tag}", f"s{name}{tag}", c)
        L.append(f"vo{name}{tag} o{name}{tag} 0 {lvl}")
        L.append(f"vs{name}{tag} s{name}{tag} 0 0")
L += [".options rshunt=1e12", ".control", "op"]
for name in cands:
    L.append(f"let v{name} = vector({N})")
    for k in range(N):
        L.append(f"let v{name}[{k}] = v(o{name}{k})")
    L.append(f"let m_{name} = mean(v{name})")
    L.append(f"let s = 1000 * sqrt(mean((v{name} - m_{name}) * (v{name} - m_{name})))")
    L.append(f'echo "vm_{name} = $&m_{name}"')
    L.append(f'echo "sigma_vm_mv_{name} = $&s"')
    L.append(f"set vmv_{name} = $&m_{name}")
L.append("dc vx 0.1 1.6 0.004")
for name in cands:
    L.append(f"meas dc icrow_{name} find i(vs{name}h) at=$vmv_{name}")
    L.append(f"let xb = $vmv_{name} - 0.16")
    L.append(f"let xr = $vmv_{name} + 0.3")
    L.append(f"meas dc idrive_{name} find i(vo{name}h) at=$&xb")
    L.append(f"meas dc ilate_{name} find i(vs{name}t) at=$&xb")
    L.append(f"meas dc iearly_{name} find i(vo{name}z) at=$&xr")
    L.append(f"let slope = deriv(i(vo{name}h))")
    L.append(f"meas dc gm_{name} find slope at=$vmv_{name}")
L += [".endc", ".end"]
open(sys.argv[1] if len(sys.argv) > 1 else "bench/dev/inverter_mismatch.sp", "w").write("\n".join(L) + "\n")
