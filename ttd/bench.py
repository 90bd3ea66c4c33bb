# ----------------------------------------------------------------------
# bench.py   sign-off environment and ngspice runs of command benches
# ----------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path


class BenchError(RuntimeError):
    pass


def environment():
    """Header, netlist, run folder and supply of a sign-off command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run under signoff") from None


def run_ngspice(deck, work, timeout):
    """Run one deck in batch mode; any error line or a bad exit fails it."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        # nested includes name the project as $ROOT, which ngspice takes from the environment
        environment_ = dict(os.environ, ROOT=str(Path.cwd()))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=timeout, env=environment_)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name}: {(bad or ['exit ' + str(result.returncode)])[0]}")
    return text


def run_at_calibrated_code(name, timeout=1200):
    """Run benches/NAME.sp at the corner's calibrated bias code; the run folder and the code."""
    from ttd import calibration, decks

    header, netlist, work, _ = environment()
    root = Path.cwd()
    code = calibration.code_for(os.environ.get("SIGNOFF_CORNER", ""))
    deck = work / f"{name}.sp"
    deck.write_text(decks.assemble(root / "benches" / f"{name}.sp", header, netlist, root, bias_code=code))
    run_ngspice(deck, work, timeout)
    return work, code


def run_main(name, main):
    """Run a command bench's main; a bench or reader error fails it with one line."""
    from ttd import readers

    try:
        main()
    except (BenchError, readers.ReaderError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
