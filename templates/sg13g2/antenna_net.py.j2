# ---------------------------------------------------------------------------
# antenna_net.py : gate, poly and contact shapes of one labelled net
# ---------------------------------------------------------------------------
# Rendered by talus_gate.antenna_sg13g2 for each run; every edit is lost.
# Runs in KLayout (klayout -b -r antenna_net.py).

import sys

import pya

GDS  = {{ gds | tojson }}
CELL = {{ cell | tojson }}
NET  = {{ net | tojson }}

# Drawing layers (GDS layer, datatype) as the kit's antenna deck reads them
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METALS  = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS    = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]

# Label datatypes of every metal: text and pin
LABELS  = (25, 2)


def fail(message):
    print(f"ANTENNA FAILED: {message}")
    sys.stdout.flush()
    sys.exit(1)


try:
    layout = pya.Layout()
    layout.read(GDS)
    top = layout.cell(CELL)
    if top is None:
        fail(f"{GDS} holds no cell {CELL}")
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def polygons(layer, name):
        return l2n.make_polygon_layer(layout.layer(*layer), name)

    # layers
    activ   = polygons(ACTIV, "activ")
    gatpoly = polygons(GATPOLY, "gatpoly")
    cont    = polygons(CONT, "cont")
    metals  = [polygons(layer, f"metal{k}") for k, layer in enumerate(METALS)]
    vias    = [polygons(layer, f"via{k}") for k, layer in enumerate(VIAS)]

    # derivations of the antenna deck
    gate = gatpoly & activ
    field_poly = gatpoly - activ
    diffusion = activ - gatpoly
    l2n.register(gate, "gate")
    l2n.register(field_poly, "field_poly")
    l2n.register(diffusion, "diffusion")

    # connectivity from the gate up to the top metal
    l2n.connect(gate)
    l2n.connect(field_poly)
    l2n.connect(cont)
    l2n.connect(diffusion)
    l2n.connect(gate, field_poly)
    l2n.connect(gate, cont)
    l2n.connect(field_poly, cont)
    l2n.connect(diffusion, cont)
    l2n.connect(cont, metals[0])
    for k, via in enumerate(vias):
        l2n.connect(metals[k])
        l2n.connect(via)
        l2n.connect(metals[k], via)
        l2n.connect(via, metals[k + 1])
    l2n.connect(metals[-1])

    # labels on metal text and pin datatypes
    for k, layer in enumerate(METALS):
        for datatype in LABELS:
            texts = l2n.make_text_layer(layout.layer(layer[0], datatype), f"label{k}_{datatype}")
            l2n.connect(metals[k], texts)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(CELL)
    net = circuit.net_by_name(NET) if circuit else None
    if net is None:
        fail(f"no net labelled {NET} in {CELL}")

    print(f"ANTENNA NET {NET}")
    print(f"ANTENNA DBU {layout.dbu}")
    for kind, region in (("gate", gate), ("field_poly", field_poly), ("cont", cont)):
        shapes = l2n.shapes_of_net(net, region, True).merged()
        for polygon in shapes.each():
            print(f"ANTENNA SHAPE {kind} {polygon.to_dtype(layout.dbu)}")
except SystemExit:
    raise
except Exception as problem:
    fail(str(problem).splitlines()[0] if str(problem) else type(problem).__name__)

print("ANTENNA DONE")
