"""Lock time of the real logic around the model, from the end of band search, for one corner."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import simulate  # noqa: E402


def lock_times(parameters_json_path, ratios, build_dir, bias_start_path=None, start_ratios=()):
    """{ratio: seconds} from the end of band search to lock within 100 ppm, inf if never, with the
    bias settled from reset; and, with a bias start-up file, the same for start_ratios with the
    sources following the bias from bias_en ({} without one).

    Each ratio is a start-up from reset of purtick_logic under Verilator, closed around the
    model's Loop with the corner's parameters, measured on the model's own VCO phase.
    """
    path = Path(parameters_json_path).resolve()
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    ratios = [float(ratio) for ratio in ratios]
    start_ratios = [float(ratio) for ratio in start_ratios]
    if not ratios:
        raise ValueError("no ratio given")
    cases = [{"name": "lock_times", "kind": "lock_times", "parameters": str(path), "ratios": ratios}]
    if bias_start_path is not None:
        start = Path(bias_start_path).resolve()
        if not start.exists():
            raise FileNotFoundError(f"{start} is missing")
        if not start_ratios:
            raise ValueError("a bias start-up is given without a ratio")
        cases.append({"name": "lock_times_from_reset", "kind": "lock_times", "parameters": str(path),
                      "ratios": start_ratios, "bias_start": str(start)})
    results = simulate.run(build_dir, cases, "lock_times")
    if len(results) != len(cases):
        raise RuntimeError(f"the lock-time run wrote {len(results)} of its {len(cases)} results")
    times = [_times(result, case["ratios"]) for result, case in zip(results, cases)]
    return times[0], times[1] if len(times) > 1 else {}


def _times(result, ratios):
    if result["error"]:
        raise RuntimeError(f"the lock-time run {result['case']} failed:\n{result['error']}")
    times = {}
    for ratio in ratios:
        label = f"n{ratio:g}_lock_time_us"
        if label not in result["figures"]:
            reasons = [check[0] for check in result["checks"]
                       if not check[1] and check[0].startswith(f"n{ratio:g}_")]
            raise RuntimeError(f"no lock time at N = {ratio:g} in {result['case']}: "
                               f"{', '.join(reasons) or 'no figure'}")
        value = result["figures"][label]
        times[ratio] = value * 1e-6 if math.isfinite(value) else math.inf
    return times
