# Run folder and corner of a command bench

import os
from pathlib import Path


class CommandError(RuntimeError):
    pass


def environment():
    """(run folder, netlist, header, supply, temperature) as signoff gives them to a command bench."""
    try:
        folder, netlist, header = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"))
        supply, temperature = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        raise CommandError(f"{missing} is not set; run this bench through signoff") from None
    try:
        supply, temperature = float(supply), float(temperature)
    except ValueError:
        raise CommandError(f"SIGNOFF_VDD ({supply}) or SIGNOFF_TEMP ({temperature}) is not a number") from None
    for path in (netlist, header):
        if not path.is_file():
            raise CommandError(f"{path} does not exist")
    return folder, netlist, header, supply, temperature
