# CACE reads both datasheets, and the sigma script of the sampled rows
set -euo pipefail
python=build/cace/venv/bin/python
test -x "$python" || { echo "CACE is not installed in build/cace/venv"; exit 1; }

# CACE ends with status 0 on a datasheet it can't read, so read them here
for datasheet in cace/sca_bank16.yaml cace/sca_bank16_ci.yaml; do
    "$python" - "$datasheet" <<'PYTHON'
import sys
import cace.parameter
from cace.common.cace_read import cace_read_yaml
datasheet = cace_read_yaml(sys.argv[1])
if not datasheet or not datasheet["parameters"]:
    sys.exit(f"CACE can't read {sys.argv[1]}")
PYTHON
done

"$python" - <<'PYTHON'
import importlib.util
import math
import sys
spec = importlib.util.spec_from_file_location("sigma", "cace/scripts/sigma.py")
sigma = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sigma)

# 10, 12, 14 and 16 mV: sample sigma 2.582 mV, population sigma 2.236 mV
result = sigma.postprocess({"pedestal_mv": [10.0, 12.0, 14.0, 16.0]}, {})
if abs(result["pedestal_mv_sigma"][0] - 2.5820) > 1e-4:
    sys.exit(f"sigma of 10, 12, 14, 16 is {result}")
for bad in ([10.0], [10.0, math.nan]):
    try:
        sigma.postprocess({"pedestal_mv": bad}, {})
    except ValueError:
        continue
    sys.exit(f"sigma.py took {bad}")
PYTHON
