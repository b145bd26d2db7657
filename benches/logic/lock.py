"""Lock time of the real logic around the model, from the end of band search, for one corner."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.logic import simulate  # noqa: E402


def lock_times(parameters_json_path, ratios, build_dir):
    """{ratio: seconds} from the end of band search to lock within 100 ppm, inf if never.

    Each ratio is a start-up from reset of purtick_logic under Verilator, closed around the
    model's Loop with the corner's parameters, measured on the model's own VCO phase.
    """
    path = Path(parameters_json_path).resolve()
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    ratios = [float(ratio) for ratio in ratios]
    if not ratios:
        raise ValueError("no ratio given")
    case = {"name": "lock_times", "kind": "lock_times", "parameters": str(path),
            "ratios": ratios}
    results = simulate.run(build_dir, [case], "lock_times")
    if len(results) != 1:
        raise RuntimeError("the lock-time run wrote no result")
    result = results[0]
    if result["error"]:
        raise RuntimeError(f"the lock-time run failed:\n{result['error']}")

    times = {}
    for ratio in ratios:
        label = f"n{ratio:g}_lock_time_us"
        if label not in result["figures"]:
            reasons = [check[0] for check in result["checks"]
                       if not check[1] and check[0].startswith(f"n{ratio:g}_")]
            raise RuntimeError(f"no lock time at N = {ratio:g}: {', '.join(reasons) or 'no figure'}")
        value = result["figures"][label]
        times[ratio] = value * 1e-6 if math.isfinite(value) else math.inf
    return times
