import re

from common import BenchError, compose, report, simulate, tables, write_constants, write_table

PUMP_DECK = "bench/tb_pump.sp"
LPF_DECK = "bench/tb_lpf.sp"
BAND = 16
POINTS = (0.2, 0.4, 0.6)


def pump_control():
    """tb_pump's cases at band 16, with every direction's step and its charge into vctl printed for each V_e.

    The deck's win is timed to the nominal 1.25 ns period, so each charge is scaled to two periods of the point."""
    lines = ["save v(vctl) v(vprop) v(outp) v(outn) i(vmi) i(vmq) v(vdd) v(probe_g)",
             "op",
             "let vc_top = v(vdd) - (v(vdd) - v(probe_g)) - 0.2",
             'set vc_top = "$&vc_top"',
             "echo vc_top $&vc_top",
             "let vsup = v(vdd)",
             'set vsup = "$&vsup"',
             "alter rhold = 1e12",
             "alter vpre dc = $vsup",
             "op",
             "let vcmid = $vc_top - v(vctl)",
             "echo vc_mid_ve $&vcmid",
             "alter rhold = 1k",
             "alter vpre dc = 0"]
    for overdrive in POINTS:
        lines += [f"let vnow = $vc_top - {overdrive}", "alter vset dc = vnow",
                  "tran 5p 62n",
                  "let vd = v(outp) - v(outn)",
                  "meas tran ta when vd=0 rise=1 td=9n",
                  "meas tran tb when vd=0 rise=3 td=9n",
                  "let per = (tb - ta)/2",
                  "let nrise = 1 + floor(7.5e-9/per)",
                  "let nplain = 1 + floor(6.5e-9/per)",
                  "meas tran iq avg i(vmq) from=12n to=18n",
                  "meas tran tc when vd=0 rise=$&nplain td=9n",
                  "meas tran vplain avg v(vprop) from=ta to=tc",
                  "meas tran tu1 when vd=0 rise=1 td=32n",
                  "meas tran tu2 when vd=0 rise=$&nrise td=32n",
                  "meas tran vup avg v(vprop) from=tu1 to=tu2",
                  "meas tran td1 when vd=0 rise=1 td=53n",
                  "meas tran td2 when vd=0 rise=$&nrise td=53n",
                  "meas tran vdn avg v(vprop) from=td1 to=td2",
                  "meas tran qup integ i(vmi) from=23.5n to=28n",
                  "meas tran qdn integ i(vmi) from=44.5n to=49n",
                  "let i_s = iq/4",
                  "let q_up = -qup*per/1.25e-9",
                  "let q_dn = -qdn*per/1.25e-9",
                  "let dv_up = vplain - vup",
                  "let dv_dn = vdn - vplain",
                  "let f = 1e-6/per",
                  f"echo pump {overdrive} $&i_s $&q_up $&q_dn $&dv_up $&dv_dn $&f"]
    return "\n".join(lines)


def pump_run(_=None):
    return simulate("pump", compose(PUMP_DECK, pump_control())), simulate("lpf", compose(LPF_DECK))


def number(text, name):
    found = re.findall(rf"(?m)^{name} (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"{PUMP_DECK} printed {len(found)} values of {name}")
    return float(found[0])


def pump(logs):
    """Pump currents, charge per window and vprop steps at band 16, into tables/pump.txt and tables/filter.txt."""
    log, lpf_log = logs
    rows = {}
    for overdrive, *fields in re.findall(r"(?m)^pump (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log):
        try:
            rows[float(overdrive)] = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{PUMP_DECK} printed a case that is not numbers at V_e = {overdrive} V")
    if sorted(rows) != list(POINTS):
        raise BenchError(f"{PUMP_DECK} gave {len(rows)} of {len(POINTS)} pump cases")
    for overdrive, (i_s, q_up, q_dn, dv_up, dv_dn, _) in rows.items():
        # up discharges vctl, so its charge into vctl is negative and dn's positive
        if not (i_s > 0 and q_up < 0 < q_dn and dv_up > 0 and dv_dn > 0):
            raise BenchError(f"the pumps step the wrong way or not at all at V_e = {overdrive} V")

    lpf = re.findall(r"(?m)^lpf_c_pf\s*=\s*(\S+)", lpf_log)
    if len(lpf) != 1:
        raise BenchError(f"{LPF_DECK} printed no lpf_c_pf")
    capacitance = float(lpf[0])
    vc_mid = number(log, "vc_mid_ve")

    write_table("pump.txt", ["band", "ve_v", "i_s_ua", "q_up_fc", "q_dn_fc"],
                [(BAND, overdrive, 1e6 * i_s, -1e15 * q_up, 1e15 * q_dn)
                 for overdrive, (i_s, q_up, q_dn, *_) in sorted(rows.items())])
    write_constants("filter.txt", {"cf_pf": capacitance, "vc_mid_ve_v": vc_mid})
    write_constants("vprop_steps.txt", {"dvprop_up_v": rows[0.4][3], "dvprop_dn_v": rows[0.4][4]})

    i_s, q_up, q_dn, dv_up, dv_dn, _ = rows[0.4]
    report("dvprop_up_mv", 1000 * dv_up, 4)
    report("dvprop_dn_mv", 1000 * dv_dn, 4)
    report("prop_match_pct", 100 * abs(dv_up / dv_dn - 1), 3)
    report("q_up_fc", -1e15 * q_up, 4)
    report("q_dn_fc", 1e15 * q_dn, 4)
    report("int_match_pct", 100 * abs(-q_up / q_dn - 1), 3)
    report("q_win_min_fc", min(min(-row[1], row[2]) for row in rows.values()) * 1e15, 4)
    report("vc_mid_ve_mv", 1000 * vc_mid, 4)
    report("lpf_c_pf", capacitance, 4)


def split_steps():
    """Each direction's proportional step in tables/step.txt, the fitted mean split as the vprop steps of up and dn.

    The step fit gives the mean of the two directions; the model slews at the dn step from a start with vprop on
    vctl, so it takes them apart (finding L3)."""
    found = {}
    for name in ("vprop_steps.txt", "step.txt"):
        if not (tables() / name).exists():
            raise BenchError(f"the steps of each direction need tables/{name}")
    steps = re.findall(r"(?m)^dvprop_(up|dn)_v = (\S+)\s*$", (tables() / "vprop_steps.txt").read_text())
    for direction, value in steps:
        found[direction] = float(value)
    if set(found) != {"up", "dn"}:
        raise BenchError("tables/vprop_steps.txt gives no vprop step for up and dn")
    mean = (found["up"] + found["dn"]) / 2
    lines = (tables() / "step.txt").read_text().split("\n")
    rows = [lines[0] + " dtp_up_ppm dtp_dn_ppm"]
    for line in lines[1:]:
        if line.strip():
            dtp = float(line.split()[3])
            rows.append(f"{line} {dtp * found['up'] / mean:.9g} {dtp * found['dn'] / mean:.9g}")
    (tables() / "step.txt").write_text("\n".join(rows) + "\n")
