# GDS layer and datatype of each SG13G2 drawing layer that aalsize draws or reads. Plain Python, so that
# both the layout scripts inside KLayout and the layout check outside it import it.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Inductor": (27, 0), "PolyRes": (128, 0), "prBoundary": (189, 0),
}
TEXT_DATATYPE = 25
PIN_DATATYPE = 2
