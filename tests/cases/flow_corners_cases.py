"""Types out the 6_corners.rpt-style test inputs of tests/test_flow_report.py:
flow_corners_good.rpt, flow_corners_no_fast_hold.rpt (its fast hold section
left out), flow_corners_no_slow_t.rpt (its slow T-path section left out) and
flow_corners_garbled.rpt (one path slack printed as 0.8.8).
Run from this folder: python3 flow_corners_cases.py. The files are committed
beside it; the format is that of flow/corner_report.tcl's output (a summary
line per corner and check, then report_checks paths, then "end").

Known answers: slow setup 0.1234 (paths 0.88, 0.12: worst second), slow hold
0.0567 (0.06, 0.91: worst first), fast setup 1.2345 (1.23, 2.50: worst
first), fast hold 0.0089 (0.35, 0.01: worst second); the T inputs' setup
paths: slow 0.4567 (0.46, 0.95: worst first), fast 1.5012 (2.10, 1.50:
worst second).
"""

DATA = {
    "slow": {"setup": (0.1234, [0.88, 0.12]), "hold": (0.0567, [0.06, 0.91])},
    "fast": {"setup": (1.2345, [1.23, 2.50]), "hold": (0.0089, [0.35, 0.01])},
}
T_SETUP = {"slow": (0.4567, [0.46, 0.95]), "fast": (1.5012, [2.10, 1.50])}


def path(corner, kind, start, end, slack, source="falling edge-triggered flip-flop"):
    status = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: {start} ({source} clocked by CLKI)
Endpoint: {end} (falling edge-triggered flip-flop clocked by CLKI)
Path Group: CLKI
Path Type: {kind}
Corner: {corner}

  Delay    Time   Description
---------------------------------------------------------
   2.00    2.00   clock CLKI (fall edge)
   0.93    3.43 ^ t_q[6]$_DFF_NN0_/Q (sky130_fd_sc_hd__dfrtn_1)
           3.43   data arrival time
---------------------------------------------------------
           5.98   data required time
          -3.43   data arrival time
---------------------------------------------------------
{slack:15.2f}   slack ({status})
"""


def report(drop=None, garble=False):
    out = ["# encoder: worst slack at each corner, routed and extracted (6_final.spef), "
           "set_timing_derate -early 0.95 -late 1.05"]
    for c in ("slow", "fast"):
        out.append(f"corner {c} setup_slack_ns {DATA[c]['setup'][0]:.4f}")
        out.append(f"corner {c} hold_slack_ns {DATA[c]['hold'][0]:.4f}")
        for k, mm in (("setup", "max"), ("hold", "min")):
            if drop == (c, k):
                continue
            out.append(f"== corner {c} worst {k} path")
            for i, s in enumerate(DATA[c][k][1]):
                out.append(path(c, mm, f"t_q[{i}]$_DFF_NN0_", "n_q[2]$_DFF_NN0_", s))
        out.append(f"corner {c} t_setup_slack_ns {T_SETUP[c][0]:.4f}")
        if drop == (c, "t_setup"):
            continue
        out.append(f"== corner {c} worst t_setup path")
        for i, s in enumerate(T_SETUP[c][1]):
            out.append(path(c, "max", f"T[{i + 1}]", f"t_q[{i}]$_DFF_NN0_", s, "input port"))
    out.append("end")
    text = "\n".join(out) + "\n"
    if garble:
        text = text.replace("           0.88   slack (MET)", "           0.8.8   slack (MET)")
        assert "0.8.8" in text
    return text


if __name__ == "__main__":
    with open("flow_corners_good.rpt", "w") as f:
        f.write(report())
    with open("flow_corners_no_fast_hold.rpt", "w") as f:
        f.write(report(drop=("fast", "hold")))
    with open("flow_corners_garbled.rpt", "w") as f:
        f.write(report(garble=True))
    with open("flow_corners_no_slow_t.rpt", "w") as f:
        f.write(report(drop=("slow", "t_setup")))
