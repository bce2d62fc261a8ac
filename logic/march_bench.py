import argparse
import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SECTIONS = ("reset", "sequence", "d4", "faults")
FAULT_KINDS = ("stuck_at", "inversion_coupling", "idempotent_coupling", "state_coupling")


def simulate(build):
    from cocotb_tools.runner import get_runner

    # The runner hands its own sys.path to the simulator, so the model and the testbench import there.
    sys.path[:0] = [str(ROOT), str(ROOT / "logic")]
    results = build / "results.json"
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "logic" / "march_controller.sv"], hdl_toplevel="march_controller",
                 build_dir=build, always=True, log_file=build / "build.log")
    runner.test(test_module="march_testbench", hdl_toplevel="march_controller", build_dir=build,
                test_dir=build, extra_env={"MARCH_RESULTS": str(results)}, log_file=build / "test.log")
    return json.loads(results.read_text()) if results.is_file() else {}


def main():
    parser = argparse.ArgumentParser(description="March C- controller on Icarus against the array model")
    parser.add_argument("--build", type=Path, default=Path("build/march_rtl"))
    arguments = parser.parse_args()
    arguments.build.mkdir(parents=True, exist_ok=True)
    build = arguments.build.resolve()

    try:
        results = simulate(build)
    except SystemExit as stop:
        sys.exit(f"march_rtl: the simulation stopped ({stop.code}), see {build / 'test.log'}")

    missing = [section for section in SECTIONS if section not in results]
    if missing:
        sys.exit(f"march_rtl: no result from {', '.join(missing)}, see {build / 'test.log'}")
    faults = results["faults"]
    if sum(faults["injected"].values()) == 0 or any(kind not in faults["injected"] for kind in FAULT_KINDS):
        sys.exit("march_rtl: a fault kind was not injected")

    failed = [f"{section}.{name}" for section in SECTIONS
              for name, passed in results[section]["checks"].items() if not passed]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    for kind in FAULT_KINDS:
        print(f"* {faults['injected'][kind]} {kind.replace('_', ' ')} faults injected, "
              f"{faults['escaped'].get(kind, 0)} escaped, {faults['disagreed'].get(kind, 0)} flagged with wrong details")
    print(f"* {results['sequence']['operations']} operations in the fault-free run, "
          f"{results['sequence']['reads']} of them reads")
    print(f"* D4 cell (row, column) {tuple(results['d4']['cell'])}")
    for name in failed:
        print(f"* failed: {name}")
    for example in faults["examples"]:
        print(f"* {example}")
    print(f"* simulation CPU time {cpu.ru_utime + cpu.ru_stime:.0f} s")
    print(f"failures = {len(failed) + sum(faults['disagreed'].values())}")
    print(f"escaped_faults = {sum(faults['escaped'].values())}")
    print(f"unknown_outputs = {results['reset']['unknown_outputs']}")


if __name__ == "__main__":
    main()
