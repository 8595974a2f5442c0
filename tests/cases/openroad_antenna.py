"""Print the antenna areas that OpenROAD reads from LEF files, a line per pin:
CELL PIN diffusion LAYER:AREA ... gate LAYER:AREA ... ('-' where none).
Run as: openroad -python -no_init -exit openroad_antenna.py TECH_LEF LEF ..."""
import sys

from openroad import Tech

tech = Tech()
for path in sys.argv[1:]:
    tech.readLef(path)
for library in tech.getDB().getLibs():
    for master in library.getMasters():
        for term in master.getMTerms():
            diffusion = [f"{layer.getName()}:{area:.6f}" for area, layer in term.getDiffArea()]
            gate = []
            if term.hasDefaultAntennaModel():
                gate = [f"{layer.getName()}:{area:.6f}"
                        for area, layer in term.getDefaultAntennaModel().getGateArea()]
            print("ANTENNA", master.getName(), term.getName(), "diffusion", " ".join(diffusion) or "-",
                  "gate", " ".join(gate) or "-")
