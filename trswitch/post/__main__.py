import importlib
import sys

from .. import raw
from ..measure.error import MeasureError

BENCHES = ("function", "switching", "p1db", "division", "startup", "stress")

if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
    sys.exit(f"usage: python3 -m trswitch.post {'|'.join(BENCHES)}")
try:
    importlib.import_module(f"trswitch.post.{sys.argv[1]}").main()
except (MeasureError, raw.RawError, KeyError) as error:
    sys.exit(f"error: {sys.argv[1]}: {error}")
