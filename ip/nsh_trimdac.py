"""Typing out of the trim DAC netlist."""

import sys
from pathlib import Path

UNIT = "sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
INVERTER_N = "sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
INVERTER_P = "sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
SMALL_SWITCH = "sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
LARGE_SWITCH = "sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"


def netlist():
    lines = [
        "* 5-bit trim DAC (typed out by ip/nsh_trimdac.py)",
        ".subckt nsh_trimdac trim4 trim3 trim2 trim1 trim0 outp outn vb_n vdd vss",
    ]
    for bit in range(5):
        switch = SMALL_SWITCH if bit < 3 else LARGE_SWITCH
        units = 2 ** bit
        lines += [
            "",
            f"* bit {bit}, {units} unit{'s' * (units > 1)}",
            f"xinvn{bit} trimb{bit} trim{bit} vss vss {INVERTER_N}",
            f"xinvp{bit} trimb{bit} trim{bit} vdd vdd {INVERTER_P}",
            "* steering pair, in saturation at the bit's current",
            f"xswp{bit} outp trim{bit} d{bit} vss {switch}",
            f"xswn{bit} outn trimb{bit} d{bit} vss {switch}",
            "* unit sinks, 0.5 um x 16 um: sigma under 1.8 % for the 15 to 16 step",
        ]
        lines += [f"xu{bit}_{unit} d{bit} vb_n vss vss {UNIT}" for unit in range(units)]
    lines += [".ends nsh_trimdac", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".sp")
    target.write_text(netlist())
    print(f"nsh_trimdac: wrote {target}")
