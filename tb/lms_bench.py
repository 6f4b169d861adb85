"""Sign-sign LMS logic bench."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Keep the model run to one thread, as every simulation of the project
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import ModelError, vectors  # noqa: E402
from model.lms import LmsSettings, read_vectors, run_updates  # noqa: E402

SOURCES = ("rtl/lms_logic.sv", "tb/lms_tb.sv")
FIGURES = ("failures", "unknown_outputs")
PARAMETERS = {"BITS": "bits", "FRACTION": "fraction", "DIVIDER_LOG2": "divider_log2",
              "LEVEL_BITS": "level_bits", "LEVEL_FRACTION": "level_fraction", "LEVEL_START": "level_start",
              "PRE_START": "pre_start", "POST_START": "post_start"}

# Start codes of the second run, near the codes that the model converges to at tt
START_CODES = {"pre_start": -12, "post_start": -17, "level_start": 20}


class BenchError(Exception):
    """A bench run that gave no figures."""


def progress(message):
    print(f"lms_bench: {message}", file=sys.stderr, flush=True)


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise BenchError(f"{name} is not on the PATH")
    return found


def check_vectors(path, settings):
    """Read a vectors file and check its settings and its codes against the model."""
    found, decisions, errors, codes = read_vectors(path)
    if found != settings:
        raise BenchError(f"{path}: the settings {found} differ from the logic's {settings}")
    if codes != run_updates(settings, decisions, errors):
        raise BenchError(f"{path}: the expected codes differ from the model's update of the same bits")
    if not codes:
        raise BenchError(f"{path}: the vectors hold no update")
    return len(decisions), len(codes)


def compile_bench(settings, work, root=ROOT):
    """Compile the logic and its testbench with the settings as parameters."""
    binary = Path(work) / "lms_tb.vvp"
    command = [tool("iverilog"), "-g2012", "-s", "lms_tb", "-o", str(binary)]
    command += [f"-Plms_tb.{name}={getattr(settings, field)}" for name, field in PARAMETERS.items()]
    command += [str(Path(root) / source) for source in SOURCES]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return binary


def simulate(binary, path, log):
    """Run the testbench on a vectors file and take its figures from the output."""
    done = subprocess.run([tool("vvp"), "-n", str(binary), f"+vectors={Path(path).resolve()}"],
                          capture_output=True, text=True)
    output = "".join(part if part.endswith("\n") else part + "\n" for part in (done.stdout, done.stderr) if part)
    Path(log).write_text(output)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode} (see {log}):\n{output.strip()}")

    # Take each figure from exactly one line
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = ([0-9]+)$", output, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"the testbench printed {len(values)} lines of {name} (see {log})")
        figures[name] = int(values[0])
    if re.search(r"^(FATAL|ERROR|error)\b", output, re.MULTILINE):
        raise BenchError(f"the testbench reported an error (see {log})")
    return figures


def run(vectors_path, work, settings=None, root=ROOT):
    """Check a vectors file, then compile and run the testbench on it."""
    settings = settings or LmsSettings()
    bits, updates = check_vectors(vectors_path, settings)
    progress(f"{vectors_path} holds {bits} bits and {updates} updates")
    progress("compiling rtl/lms_logic.sv and tb/lms_tb.sv with iverilog")
    binary = compile_bench(settings, work, root)
    progress("simulating with vvp")
    return simulate(binary, vectors_path, Path(work) / "lms_tb.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the LMS logic's self-checking testbench on a seeded run.")
    parser.add_argument("--bits", type=int, default=vectors.BITS, help=f"bits of the run (default {vectors.BITS})")
    parser.add_argument("--seed", type=int, default=vectors.SEED, help=f"seed of the run (default {vectors.SEED})")
    parser.add_argument("--vectors", help="check this vectors file instead of recording a run")
    parser.add_argument("--work", help="work folder (default $SIGNOFF_DIR, else build/lms_bench)")
    args = parser.parse_args(argv)

    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lms_bench")
    try:
        work.mkdir(parents=True, exist_ok=True)
        if args.vectors is not None:
            figures = run(args.vectors, work)
        else:
            # Record and check a run from zero codes, then one from the start codes
            figures = dict.fromkeys(FIGURES, 0)
            for name, settings in (("zero", LmsSettings()), ("start", LmsSettings(**START_CODES))):
                folder = work / name
                folder.mkdir(exist_ok=True)
                path = folder / "lms.vectors"
                progress(f"recording {args.bits} bits with seed {args.seed} from {name} codes into {path}")
                vectors.write(path, args.bits, args.seed, settings)
                for figure, value in run(path, folder, settings).items():
                    figures[figure] += value
    except (BenchError, ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
