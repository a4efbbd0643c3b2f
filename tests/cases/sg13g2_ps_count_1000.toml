# ---------------------------------------------------------------------------
# sg13g2_ps_count_1000.toml : SG13G2 Ps count of 1000
# ---------------------------------------------------------------------------
# designs/sg13g2/autozero_amp.toml with Ps count set to 1000.

kit  = "sg13g2"
cell = "autozero_amp"

# ---------------------------------------------------------------------------
# Transistors (W and L in um; count is the number of repeated instances)
# ---------------------------------------------------------------------------

[device.P0]
type  = "pfet"
w     = 8.0
l     = 4.0
count = 1

[device.Pn]
type  = "pfet"
w     = 8.0
l     = 4.0
count = 1

[device.Pb]
type  = "pfet"
w     = 8.0
l     = 4.0
count = 1

[device.Ps]
type  = "pfet"
w     = 8.0
l     = 4.0
count = 1000

[device.Psh]
type  = "pfet"
w     = 2.0
l     = 2.0
count = 1

[device.M1]
type  = "pfet"
w     = 18.0
l     = 2.0
count = 1

[device.N0]
type  = "nfet"
w     = 4.5
l     = 4.0
count = 1

[device.M2]
type  = "nfet"
w     = 4.5
l     = 4.0
count = 1

[device.Nw]
type  = "nfet"
w     = 1.0
l     = 10.0
count = 1

[device.M2c]
type  = "nfet"
w     = 8.0
l     = 8.0
count = 1

# ---------------------------------------------------------------------------
# Capacitors (MIM, sizes in um)
# ---------------------------------------------------------------------------

[capacitor]
unit_w   = 4.56
unit_l   = 4.56
c1_units = 31
c2_units = 3
bypass_w = 12.0
bypass_l = 12.0

# ---------------------------------------------------------------------------
# Tunnelling and injection model
# ---------------------------------------------------------------------------

[model]
vx    = 1.0
vinj  = 0.25
alpha = 0.9
itun0 = 5e-14
iinj0 = 5e-14
vfg0  = 0.1897
vsd0  = 0.255
n     = 1.78

[model.source]
vfg0 = "V(fg) at equilibrium in the sizing run at tt (schematic ac bench, iteration 4)"
vsd0 = "M1's source-drain voltage that evens the narrowest upward and downward swings over every corner and both bias ends (schematic ac bench, sizing loop)"
n    = "Id/(gm*UT) of M1 at its current density at tt, from the gm/Id table of the sizing tool"

# ---------------------------------------------------------------------------
# Testbench environment
# ---------------------------------------------------------------------------

[bench]
ibias       = 2e-07
cload       = 1e-12
supply_r    = 0.5
supply_l    = 1e-09
mirror_w    = 2.0
mirror_l    = 20.0
