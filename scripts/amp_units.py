#!/usr/bin/env python3
# ============================================================================
# amp_units.py  types out the amplifier's repeated unit devices
# ============================================================================
#
# cells/amp.spice holds these groups as printed here, between the comment
# lines that name this script; the rest of that file is hand-written.

import sys

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RF_UNITS = 9

GROUPS = {
    "top source": [f"XMT{index:<2d} mtc fgate vdd vdd {PFET} w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58"
                   for index in range(50)],
    "self-cascode": [f"XMTC{index:<2d} ps fgate mtc vdd {PFET} w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
                     for index in range(50)],
    "decoupling": [f"XMDC{index:<2d} vss ps vss vss {NFET} w=24 l=20 ad=6.96 as=6.96 pd=48.58 ps=48.58"
                   for index in range(12)],
    "ci": [f"XCI{index:<2d} x in {MIM} w=7.07 l=7.07" for index in range(32)],
    "rf pair x side": [f"XMFA{index:<2d} x  rfg rfm rfm {PFET} w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58"
                       for index in range(RF_UNITS)],
    "rf pair fb side": [f"XMFB{index:<2d} fb rfg rfm rfm {PFET} w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58"
                        for index in range(RF_UNITS)],
}


if __name__ == "__main__":
    for name in (sys.argv[1:] or GROUPS):
        print("\n".join(GROUPS[name]))
