"""The whole converter at the typical corner: readings at 8 uA and 1 uA, and their ratio.

Runs the ratio bench with `signoff sim` and reads its waveforms again. The exit
status says whether the circuit converts; sign-off is `make test`.
"""

import shutil
import subprocess
import sys
from pathlib import Path

from . import benches, decks, measure

OUT = Path("build/demo")
VDD = 1.8
CYCLES = 250


def main():
    # signoff refuses an out folder with files of an earlier run, and the old waveforms must not be read
    shutil.rmtree(OUT, ignore_errors=True)
    command = ["signoff", "sim", "signoff/lakelight.toml", "ratio", "--corner", "tt", "--out", str(OUT)]
    print(" ".join(command), flush=True)
    run = subprocess.run(command, capture_output=True, text=True)
    print(run.stdout + run.stderr, end="")
    if run.returncode not in (0, 1):
        sys.exit(f"signoff sim could not run the ratio bench (exit {run.returncode})")

    folder = OUT / "spec/ratio/tt"
    readings = {}
    try:
        for name, current in (("high", "8 uA"), ("low", "1 uA")):
            wave = measure.read_wrdata(folder / f"{name}.data", benches.SIGNALS)
            readings[current] = measure.reading(wave, decks.RESET_CYCLES + decks.WARMUP_CYCLES, CYCLES, VDD)
            wrong = measure.wrong_decisions(wave, decks.RESET_CYCLES + decks.WARMUP_CYCLES, CYCLES, VDD)
            if wrong:
                sys.exit(f"the circuit does not convert: {wrong} decisions at {current} contradict OUT")
    except measure.MeasureError as error:
        sys.exit(f"the circuit does not convert: {error}")

    if run.returncode:
        print("\nsignoff sim judged a row of this bench as failed or not measured (see above and signoff/pending);")
        print("the readings below come from its waveforms all the same.")
    print(f"\nReadings over {CYCLES} cycles of 200 ns at tt, from the ratio bench's waveforms in {folder}:")
    for current, value in readings.items():
        print(f"  {current}: {value.count} packets counted, a residue of {value.residue * 1e3:+.2f} mV on OUT"
              f" ({value.residue / value.step:+.3f} packets of {value.step * 1e3:.2f} mV), reading {value.packets:.3f} packets")
    high, low = readings["8 uA"], readings["1 uA"]
    print(f"  ratio {high.packets / low.packets:.5f}, {measure.ratio_error_pct(high, low, 8):.3f}% from 8")


if __name__ == "__main__":
    main()
