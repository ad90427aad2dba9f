# ----------------------------------------------------------------------------
# lane_passives.py  --  the lane bench with the kit's passives at another corner
# ----------------------------------------------------------------------------
# A corner of the specification pairs each process with its own passives. The
# crossings of passives against transistors (fast transistors with worst-case
# rppd and cap_cmim, for instance) need the transistor corner of one and the
# passive corner of another, so this bench takes the header that signoff
# writes for a corner, replaces the sections of the resistor and capacitor
# libraries, and runs the lane deck on it.
import argparse
import os
import re
import subprocess
import sys

from pyrecv.lane import prbs7
from pyrecv.lane_figures import figures
from pyrecv.waves import MeasureError, ngspice_failures

DECK = "benches/lane.sp"
WAVES = "lane.txt"
PASSIVES = ("typ", "bcs", "wcs")

# '.lib <models>/cornerRES.lib res_bcs' or its mismatch section 'res_bcs_mismatch'
SECTION = re.compile(r"^(\.lib\s+\S*corner(RES|CAP)\.lib\s+(?:res|cap)_)(typ|bcs|wcs)(_mismatch)?\s*$", re.M)

def swap_passives(header, corner):
    """The header with the resistor and capacitor sections at the given corner.

    Each of the two libraries must be loaded exactly once, so a header that
    names neither, or one twice, is an error rather than a silent no-op.
    """
    if corner not in PASSIVES:
        raise MeasureError(f"passive corner {corner!r} is not one of {', '.join(PASSIVES)}")
    found = [match[2] for match in SECTION.finditer(header)]
    if sorted(found) != ["CAP", "RES"]:
        raise MeasureError(f"the header loads the passive libraries {found or 'not at all'}, "
                           "expected cornerRES.lib and cornerCAP.lib once each")
    return SECTION.sub(lambda match: f"{match[1]}{corner}{match[4] or ''}", header)


def lane_deck(text, header, netlist, root, pdk):
    """The lane deck with its title replaced by the includes of header and cells."""
    lines = text.split("\n")
    if not lines[0].startswith("*"):
        raise MeasureError("the lane deck has no title line")
    body = "\n".join(lines[1:]).replace("$PDK_ROOT", pdk).replace("$ROOT", root)
    return f"* lane at a passive corner\n.include {header}\n.include {netlist}\n{body}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane bench with the passives at another corner")
    parser.add_argument("--passives", required=True, choices=PASSIVES)
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        pdk = os.environ["PDK_ROOT"]
    except KeyError as error:
        print(f"lane_passives: {error.args[0]} is not set", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        with open(header_path) as stream:
            header = swap_passives(stream.read(), args.passives)
        with open(os.path.join(root, DECK)) as stream:
            text = stream.read()
        swapped = os.path.join(folder, f"header_{args.passives}.inc")
        with open(swapped, "w") as stream:
            stream.write(header)
        deck = os.path.join(folder, "lane_passives.sp")
        with open(deck, "w") as stream:
            stream.write(lane_deck(text, swapped, netlist, root, pdk))
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        with open(os.path.join(folder, "ngspice.log"), "w") as stream:
            stream.write(log)
        failed = ngspice_failures(log)
        if done.returncode != 0 or failed:
            raise MeasureError(f"ngspice failed (exit {done.returncode}): {'; '.join(failed[:2])}")
        # the error count is always measured; a lane that loses edges has no
        # delay or restore, which figures() names on stderr
        figures(os.path.join(folder, WAVES), prbs7(200), 55e-9, 2e-9, True)
    except (MeasureError, OSError) as error:
        print(f"lane_passives: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
