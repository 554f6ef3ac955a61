# ----------------------------------------------------------------------------
# test_logic_synth.py    The RTL synthesises in Yosys without latches
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["quadra_sync.sv", "quadra_reset_sync.sv", "quadra_counter.sv",
           "quadra_watchdog.sv", "quadra_sequencer.sv", "quadra_registers.sv",
           "quadra_logic.sv"]


def test_rtl_synthesises_without_latches():
    assert shutil.which("yosys"), "yosys is not installed"
    files = " ".join(str(ROOT / "rtl" / name) for name in SOURCES)
    script = (f"read_slang -I {ROOT / 'rtl'} {files} --top quadra_logic; "
              "synth -top quadra_logic; "
              "select -assert-none t:$dlatch t:$_DLATCH_*; "
              "select -assert-min 300 t:$_DFF*")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
