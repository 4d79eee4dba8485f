import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from scadiv import spice
from scadiv.corners import CORNERS

BENCH = Path("benches/mirror_mismatch.sp")
FIGURE = re.compile(r"^d_pct\s*=\s*(\S+)\s*$", re.M)
LOOP_MARK = "scadiv-loop-sample"
PROOF_TOLERANCE = 0.30

# a sample that hangs is a failed sample, never a skipped one
SAMPLE_TIMEOUT = 600


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Summary:
    corner: str
    seeds: range
    values: tuple  # D in percent, by seed

    @property
    def count(self):
        return len(self.values)

    @property
    def mean(self):
        return sum(self.values) / self.count

    @property
    def sigma(self):
        """Sample standard deviation, n - 1 in the denominator."""
        mean = self.mean
        return math.sqrt(sum((value - mean) ** 2 for value in self.values) / (self.count - 1))


def proof(measured, predicted):
    """Ratio of the measured sigma(D) to the predicted one, and whether it lies within PROOF_TOLERANCE of 1."""
    for name, value in (("measured", measured), ("predicted", predicted)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MonteCarloError(f"{name} sigma(D) must be a positive number, not {value!r}")
    ratio = measured / predicted
    return ratio, abs(ratio - 1) <= PROOF_TOLERANCE


def kit_folder():
    try:
        return spice.kit_folder()
    except spice.SpiceError as error:
        raise MonteCarloError(str(error)) from error


def deck(bench_text, netlist, corner, seed, input_current):
    """The bench with the corner's mismatch libraries, its temperature and supply, and the seed where one is given,
    ahead of its body."""
    models = kit_folder() / "models"
    title, *body = bench_text.splitlines()
    lines = [title, f".param vdd={corner.vdd} iin={input_current}"]
    lines += [f'.lib "{models / library}" {section}' for library, section in corner.libraries()]
    lines += [f".temp {corner.temperature}"] + ([f".option seed={seed}"] if seed is not None else [])
    lines += [f'.include "{Path(netlist).resolve()}"']
    return "\n".join(lines + body) + "\n"


def loop_deck(bench_text, netlist, corner, rndseed, samples, input_current):
    """The bench run samples times in one ngspice process: the seed set once, then reset and the bench's own control
    lines for each sample, every plot destroyed first so that a failed operating point leaves no figure behind."""
    lines = deck(bench_text, netlist, corner, None, input_current).splitlines()

    # the MOS libraries hold no device of the mirror, but their draws come first in the loop's random sequence
    models = kit_folder() / "models"
    lines[1:1] = [f'.lib "{models / library}" mos_{corner.mos}_mismatch' for library in ("cornerMOSlv.lib", "cornerMOShv.lib")]
    try:
        start, end = lines.index(".control"), lines.index(".endc")
    except ValueError as error:
        raise MonteCarloError("the bench has no .control block") from error
    body = lines[start + 1:end]
    # setseed restarts the generator at once; set rndseed alone reaches only a generator not yet started
    loop = [".control", f"set rndseed={rndseed}", f"setseed {rndseed}", f"repeat {samples}", "destroy all", "reset",
            f"echo {LOOP_MARK}"]
    return "\n".join(lines[:start] + loop + body + ["end", ".endc"] + lines[end + 1:]) + "\n"


def loop_figures(output, samples):
    """D of each sample in order, None for a sample that printed none; a count of samples other than the one asked for
    can't be read."""
    parts = output.split(LOOP_MARK)[1:]
    if len(parts) != samples:
        raise MonteCarloError(f"the loop printed {len(parts)} samples, not {samples}")
    return [figure(part) for part in parts]


def figure(output):
    """D in percent from one run's output; None where the run printed no single number."""
    found = FIGURE.findall(output)
    if len(found) != 1:
        return None
    try:
        value = float(found[0])
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def sample(bench_text, netlist, corner, seed, folder, input_current):
    folder = Path(folder) / f"seed{seed}"
    try:
        done = spice.run(folder, deck(bench_text, netlist, corner, seed, input_current), SAMPLE_TIMEOUT)
    except spice.SpiceError as error:
        return None, str(error)
    value = figure(done.output)
    if done.returncode != 0 or value is None:
        return None, f"ngspice exit {done.returncode}, d_pct {'missing' if value is None else value}"
    return value, ""


def loop(netlist, corner_name, rndseed, samples, folder, input_current=200e-6, bench=BENCH):
    """The loop form of the bench: one ngspice process, rndseed set once. Any failed sample fails the whole run."""
    if corner_name not in CORNERS:
        raise MonteCarloError(f"no corner {corner_name!r}")
    if samples < 2:
        raise MonteCarloError("a sigma needs two samples or more")
    for path in (Path(netlist), Path(bench)):
        if not path.is_file():
            raise MonteCarloError(f"{path} does not exist")
    text = loop_deck(Path(bench).read_text(), netlist, CORNERS[corner_name], rndseed, samples, input_current)
    try:
        done = spice.run(folder, text, SAMPLE_TIMEOUT * samples)
    except spice.SpiceError as error:
        raise MonteCarloError(f"{corner_name}: the loop of {samples} samples timed out") from error
    values = loop_figures(done.output, samples)
    failed = [str(index) for index, value in enumerate(values, 1) if value is None]
    if failed:
        raise MonteCarloError(f"{corner_name}: {len(failed)} of {samples} samples of the loop failed, so no figure is "
                              f"given (samples {', '.join(failed[:10])}; {folder / 'run.log'})")
    return Summary(corner_name, range(1, samples + 1), tuple(values))


def run(netlist, corner_name, seeds, folder, jobs=2, input_current=200e-6, bench=BENCH):
    """Every seed of one corner, one ngspice run and one folder each. Any failed sample fails the whole run."""
    if corner_name not in CORNERS:
        raise MonteCarloError(f"no corner {corner_name!r}")
    if len(seeds) < 2:
        raise MonteCarloError("a sigma needs two samples or more")
    for path in (Path(netlist), Path(bench)):
        if not path.is_file():
            raise MonteCarloError(f"{path} does not exist")
    corner = CORNERS[corner_name]
    bench_text = Path(bench).read_text()

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda seed: sample(bench_text, netlist, corner, seed, folder, input_current), seeds))
    failed = [f"seed {seed}: {why}" for seed, (value, why) in zip(seeds, results) if value is None]
    if failed:
        raise MonteCarloError(f"{corner_name}: {len(failed)} of {len(seeds)} samples failed, so no figure is given "
                              f"({'; '.join(failed[:5])})")
    return Summary(corner_name, seeds, tuple(value for value, _ in results))
