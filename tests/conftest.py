"""Raw waveform inputs are not committed: ngspice makes them from the decks in tests/cases."""
import pathlib
import subprocess

CASES = pathlib.Path(__file__).resolve().parent / "cases"
DECKS = {"raw_rc.sp": ["raw_rc_binary.raw", "raw_rc_ascii.raw"], "ramp_small.sp": ["ramp_small.raw"]}


def pytest_sessionstart(session):
    for deck, outputs in DECKS.items():
        for output in outputs:
            (CASES / output).unlink(missing_ok=True)
        # a missing ngspice or a failed run must stop the tests, not skip them
        subprocess.run(["ngspice", "-b", deck], cwd=CASES, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        for output in outputs:
            if not (CASES / output).is_file():
                raise RuntimeError(f"ngspice did not write tests/cases/{output}")
