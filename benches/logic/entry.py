"""cocotb test module: runs the cases of a job file and writes each result as it finishes."""

import json
import os
import sys
import time
import traceback
from pathlib import Path

import cocotb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.logic import cases  # noqa: E402


@cocotb.test()
async def logic_cases(dut):
    job = json.loads(Path(os.environ["PURTICK_LOGIC_JOB"]).read_text())
    output = Path(job["results"])
    results = []
    for entry in job["cases"]:
        name = entry if isinstance(entry, str) else entry["name"]
        start = time.process_time()
        try:
            case = cases.load_case(entry) if isinstance(entry, str) else cases.prepare(entry)
            result = (await cases.run(dut, case)).as_dict()
        except Exception:  # noqa: BLE001 - a case that can't run is a failure, written as such
            result = {"case": Path(name).stem, "figures": {}, "checks": [],
                      "error": traceback.format_exc()}
            dut._log.error("case %s could not run:\n%s", name, result["error"])
        result["cpu_s"] = time.process_time() - start
        results.append(result)
        output.write_text(json.dumps(results, indent=1))
