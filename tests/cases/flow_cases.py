import json
import os

DESIGN = "outskew_encoder"

COUNTS = {
    "detailedroute__route__drc_errors": 1,
    "detailedroute__antenna__violating__nets": 2,
    "finish__timing__drv__max_slew": 0,
    "finish__timing__drv__max_cap": 3,
    "finish__timing__drv__max_fanout": 0,
}


def make_work(root, slacks, counts=None, corner_text=None, setup_ws=None, hold_ws=None, drop=()):
    """A flow work folder with a corner report and metrics; slacks maps corner to (setup, hold)."""
    counts = dict(COUNTS if counts is None else counts)
    logs = os.path.join(root, "logs", "sky130hd", DESIGN, "base")
    reports = os.path.join(root, "reports", "sky130hd", DESIGN, "base")
    os.makedirs(logs)
    os.makedirs(reports)

    if corner_text is None:
        corner_text = "".join(f"corner {corner} setup_slack {setup:.4f} hold_slack {hold:.4f}\n"
                              for corner, (setup, hold) in slacks.items())
    with open(os.path.join(reports, "6_corners.rpt"), "w") as handle:
        handle.write(corner_text)

    if setup_ws is None:
        setup_ws = min(setup for setup, _ in slacks.values())
    if hold_ws is None:
        hold_ws = min(hold for _, hold in slacks.values())
    route = {key: value for key, value in counts.items() if key.startswith("detailedroute")}
    final = {key: value for key, value in counts.items() if key.startswith("finish")}
    final.update({"finish__timing__setup__ws": setup_ws, "finish__timing__hold__ws": hold_ws})
    for name, metrics in (("5_2_route.json", route), ("6_report.json", final)):
        for key in drop:
            metrics.pop(key, None)
        with open(os.path.join(logs, name), "w") as handle:
            json.dump(metrics, handle)
    return str(root)
