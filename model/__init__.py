import sys
from pathlib import Path

# the bench measurements (PRBS7, THD, settling) are shared with the model
BENCHES = Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))
