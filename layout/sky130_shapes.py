# ==== sky130_shapes.py ============================================================================
# the kit's GDS layers that the drawn blocks use, and their rectangles and labels
# ==================================================================================================
import gdstk

# (GDS layer, datatype) of each drawing layer, and the text type of the port labels
DIFF  = (65, 20)
TAP   = (65, 44)
PSDM  = (94, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
VIA4  = (71, 44)
MET5  = (72, 20)
CAPM  = (89, 44)
LABEL = 5


# ---- shapes, in nm -------------------------------------------------------------------------------
def box(cell, layer, x0, y0, x1, y1):
    corner0 = (min(x0, x1) / 1000, min(y0, y1) / 1000)
    corner1 = (max(x0, x1) / 1000, max(y0, y1) / 1000)
    cell.add(gdstk.rectangle(corner0, corner1, layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=LABEL))
