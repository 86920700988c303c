import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ombra.block import flow as block, pinaccess

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
MAIN_BUILD = ROOT / "build" / "block"
STAGES = (("2_", "floorplan"), ("3_", "place"), ("4_", "cts"), ("5_1", "global route"),
          ("5_2", "detailed route"), ("5_3", "fill"))
LIBRARIES = {
    "ombra": ("config.mk", "ombra_block", "ombra_block.v", True),
    "kit": ("kit.mk", "ombra_block_kit", "ombra_block_kit.v", False),
}


def lefs(name):
    if name == "ombra":
        return sorted((ROOT / "build" / "lef").glob("*.lef"))
    return [MAIN_BUILD / "platform" / "lef" / "sg13g2_stdcell.lef"]


def density(utilisation):
    # the block's 0.60 up to 50%, then 10 points above the utilisation, since the global
    # placer refuses a target density below the share that the cells already fill
    return min(1.0, max(0.60, utilisation / 100 + 0.10))


def prepare(name, utilisation, work):
    config, _, netlist, tapped = LIBRARIES[name]
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "platform").symlink_to(MAIN_BUILD / "platform")
    for source in [netlist] + (["kit_cells.lib"] if not tapped else []):
        if not (MAIN_BUILD / source).is_file():
            raise block.BlockError(f"{MAIN_BUILD / source} does not exist; run make block "
                                   f"block-kit first")
        shutil.copy(MAIN_BUILD / source, work / source)
    settings = block.floorplan_settings(work / netlist, lefs(name), utilisation, tapped)
    (work / f"floorplan_{name}.mk").write_text(settings)
    return ROOT / "block" / config


def run_flow(name, utilisation, work):
    config = prepare(name, utilisation, work)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
               f"PROJECT={ROOT}", f"BLOCK_DIR={ROOT / 'block'}", f"BLOCK_BUILD={work}",
               f"OMBRA_PYTHON={sys.executable}", f"PLACE_DENSITY={density(utilisation):.2f}",
               "route"]
    start = time.monotonic()
    with open(work / "flow.txt", "w") as out:
        code = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode
    return code, time.monotonic() - start


def failed_stage(logs):
    """The first stage with no log or with a log whose command failed, and its first error."""
    for prefix, stage in STAGES:
        found = sorted(logs.glob(f"{prefix}*.log"))
        if not found:
            return stage, "no log"
        for log in found:
            text = log.read_text(errors="replace")
            error = re.search(r"^\[ERROR [^\]]+\].*$|^Error:.*$", text, re.M)
            if error or "Command exited with non-zero status" in text or \
                    "Elapsed time:" not in text:
                return stage, error.group(0)[:100] if error else f"{log.name} stopped"
    return None


def design_utilisation(logs):
    """report_design_area's utilisation once the taps are in."""
    log = logs / "2_3_floorplan_tapcell.log"
    found = re.findall(r"^Design area (\d+) um\^2 (\d+)% utilization\.$",
                       log.read_text(), re.M) if log.is_file() else []
    return f"{found[-1][1]}%" if found else "none"


def measure(name, utilisation, out):
    _, nickname, _, _ = LIBRARIES[name]
    work = out / f"{name}_{utilisation:03d}"
    code, seconds = run_flow(name, utilisation, work)
    logs = work / "logs" / "ihp-sg13g2" / nickname / "base"
    reports = work / "reports" / "ihp-sg13g2" / nickname / "base"
    results = work / "results" / "ihp-sg13g2" / nickname / "base"
    row = {"library": name, "requested": f"{utilisation}%", "design area": design_utilisation(logs),
           "seconds": round(seconds)}
    failure = failed_stage(logs)
    if code != 0 or failure is not None:
        stage, reason = failure or ("flow", f"make returned {code}")
        return dict(row, outcome=f"fails at {stage}: {reason}")
    route = pinaccess.read_route_log(logs / "5_2_route.log")
    row.update({"first pass": route["first pass"], "vias": route["vias"], "wire": route["wire"],
                "layers": route["layers"]})
    if route["final"]:
        return dict(row, outcome=f"fails at detailed route: {route['final']} violations left")
    pins = work / "pins.csv"
    subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "block" / "pins.tcl")], check=True,
                   env=dict(os.environ, ODB=str(results / "5_route.odb"), PINS=str(pins)),
                   stdout=subprocess.DEVNULL)
    found = pinaccess.measure(pins, reports / "5_route_drc.rpt", logs / "5_2_route.log")
    return dict(row, outcome="routed", share=f"{100 * found['clean'] / found['pins']:.1f}%")


def show(row):
    layers = " ".join(f"{layer}={length}" for layer, length in row.get("layers", {}).items()
                      if length)
    print(f"{row['library']:<6} {row['requested']:>5} {row['design area']:>5} "
          f"{row.get('share', '-'):>7} {row.get('first pass', '-'):>6} {row.get('vias', '-'):>6} "
          f"{row.get('wire', '-'):>6}  {layers:<48} {row['seconds']:>4} s  {row['outcome']}",
          flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="block/sweep.py")
    parser.add_argument("--out", default=str(ROOT / "build" / "sweep"))
    parser.add_argument("--step", type=int, default=10)
    parser.add_argument("--start", type=int, default=10)
    parser.add_argument("--stop", type=int, default=100)
    parser.add_argument("--until", choices=("either", "both"), default="either",
                        help="stop at the first step at which either library fails, or both")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    print("lib    asked  area   share  first   vias   wire  wire um on each layer"
          + " " * 27 + "time    outcome", flush=True)
    try:
        failed = set()
        for utilisation in range(args.start, args.stop + 1, args.step):
            for name in LIBRARIES:
                if name in failed:
                    continue
                row = measure(name, utilisation, out)
                show(row)
                if row["outcome"] != "routed":
                    failed.add(name)
            if failed == set(LIBRARIES) or failed and args.until == "either":
                return 0
    except (block.BlockError, pinaccess.PinAccessError, subprocess.CalledProcessError) as error:
        print(f"block/sweep.py: {error}", file=sys.stderr)
        return 1
    print(f"no further failure up to {args.stop}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
