import os
import resource


class BenchError(Exception):
    pass


def signoff_environment():
    """Header, cell netlist, run folder, corner and seed that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run by signoff: {' '.join(missing)} not set")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names {os.environ[name]}, which does not exist")
    # signoff's start-up file sets one thread, its compatibility mode and model checks for every
    # ngspice it runs, and the benches' own ngspice processes must read the same one
    if not os.path.isfile(os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")):
        raise BenchError("SPICE_USERINIT_DIR does not hold signoff's .spiceinit")
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    os.makedirs(folder, exist_ok=True)
    return {"header": os.path.abspath(os.environ["SIGNOFF_HEADER"]),
            "netlist": os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
            "folder": folder, "corner": os.environ["SIGNOFF_CORNER"],
            "seed": int(os.environ.get("SIGNOFF_SEED") or 1)}


def cpu_seconds():
    """CPU time of this script and every simulation it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
