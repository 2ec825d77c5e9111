"""Post script of the dc bench: its operating point at 1 mA against the slow ramps (F7)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
from suwldosizer import ngspice, oppoint  # noqa: E402


def main() -> int:
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not log.is_file():
            raise oppoint.OppointError(f"{log} does not exist")
        difference = oppoint.check(ngspice.parse_figures(log.read_text()))
    except oppoint.OppointError as error:
        print(f"oppoint: {error}", file=sys.stderr)
        return 1
    print(f"op_ramp_diff = {difference:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
