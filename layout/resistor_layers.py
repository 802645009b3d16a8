# Add the resistor marker layers that Magic leaves out of its GDS.
#   klayout -b -r layout/resistor_layers.py -rd gds=build/layout/lna_core.gds
import pya

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(*PSD)

# Magic's pSD covers the body and both heads of each resistor. EXTBlock goes
# over the same area on rppd and rhigh, and nSD too on rhigh, as in the kit's PCells.
for cell in layout.each_cell():
    if cell.name.startswith(("rhigh", "rppd")):
        body = pya.Region(cell.shapes(psd))
        cell.shapes(layout.layer(*EXTBLOCK)).insert(body)
        if cell.name.startswith("rhigh"):
            cell.shapes(layout.layer(*NSD)).insert(body)

layout.write(gds)
