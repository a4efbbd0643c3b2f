# ---------------------------------------------------------------------------
# m1_l_off_grid.toml : M1 length off the 5 nm grid
# ---------------------------------------------------------------------------
# designs/sky130/autozero_amp.toml with M1 l set to 3.0013.

kit  = "sky130"
cell = "autozero_amp"

# ---------------------------------------------------------------------------
# Transistors (W and L in um; count is the number of repeated instances)
# ---------------------------------------------------------------------------

[device.P0]
type  = "pfet"
w     = 2.0
l     = 8.0
count = 1

[device.Pn]
type  = "pfet"
w     = 2.0
l     = 8.0
count = 1

[device.Pb]
type  = "pfet"
w     = 1.0
l     = 8.0
count = 1

[device.Ps]
type  = "pfet"
w     = 2.0
l     = 8.0
count = 3

[device.Psh]
type  = "pfet"
w     = 2.0
l     = 2.0
count = 1

[device.M1]
type  = "pfet"
w     = 8.0
l     = 3.0013
count = 1

[device.N0]
type  = "nfet"
w     = 2.0
l     = 8.0
count = 1

[device.M2]
type  = "nfet"
w     = 2.0
l     = 8.0
count = 1

[device.Nw]
type  = "nfet"
w     = 1.0
l     = 8.0
count = 1

[device.M2c]
type  = "nfet"
w     = 20.0
l     = 1.0
count = 1

# ---------------------------------------------------------------------------
# Capacitors (MIM, sizes in um)
# ---------------------------------------------------------------------------
# C1 and C2 are drawn from one unit, so the gain is a ratio of unit counts.

[capacitor]
unit_w   = 4.85
unit_l   = 4.85
c1_units = 21
c2_units = 2
bypass_w = 12.0
bypass_l = 12.0

# ---------------------------------------------------------------------------
# Tunnelling and injection model
# ---------------------------------------------------------------------------

[model]
vx    = 1.0
vinj  = 0.25
alpha = 0.9
itun0 = 50e-15
iinj0 = 50e-15
vfg0  = 0.0660
vsd0  = 0.41
n     = 2.24

[model.source]
vfg0 = "V(fg) found by the ac bench's first pass at tt on the schematic, with Vsd0 = 0.414 V"
vsd0 = "M1's source-drain voltage that sets the equilibria at bias_scale 0.8 and 1.2 evenly inside the output range where the gain holds at fs_hot, the narrowest corner (0.244 to 0.687 V; ac bench on the schematic with Vsd0 = 0.414 V)"
n    = "Id/(gm*UT) of M1 in an operating point at tt with fg held at 0.0661 V, schematic (gm/Id = 17.3 /V)"

# ---------------------------------------------------------------------------
# Testbench environment
# ---------------------------------------------------------------------------

[bench]
ibias       = 200e-9
cload       = 1e-12
supply_r    = 0.5
supply_l    = 1e-9
mirror_w    = 2.0
mirror_l    = 4.0
