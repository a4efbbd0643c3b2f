# ---------------------------------------------------------------------------
# spec_gain_0db.toml : gain window of 0 to 1 dB
# ---------------------------------------------------------------------------
# specs/autozero_amp.toml with gain_db set to 0 to 1 dB.

cell = "autozero_amp"

# ---------------------------------------------------------------------------
# Specification rows
# ---------------------------------------------------------------------------

[[row]]
name    = "gain_db"
min     = 0.0
max     = 1.0
unit    = "dB"
about   = "midband gain from in to out"

[[row]]
name    = "corner_hz"
max     = 1.0
unit    = "Hz"
about   = "high-pass corner, below 1 Hz"

[[row]]
name    = "psrr_10k_db"
min     = 30
unit    = "dB"
about   = "PSRR at 10 kHz, small signal"

[[row]]
name    = "supply_current_ua"
max     = 2.0
unit    = "uA"
about   = "supply current, bias current included"

[[row]]
name    = "area_um2"
max     = 10000
unit    = "um2"
about   = "cell area, at most 0.01 mm2"

[[row]]
name    = "psrr_1m_db"
min     = 30
unit    = "dB"
about   = "PSRR at 1 MHz"
stretch = true

# ---------------------------------------------------------------------------
# Operating conditions
# ---------------------------------------------------------------------------

# Supply in V, nominal per kit
[supply]
tolerance_pct = 10

[supply.nominal]
sky130 = 1.8
sg13g2 = 1.2

[temperature]
min_c = -40
max_c = 125

# Bias current sunk from the ibias pin, in A
[bias]
ibias         = 200e-9
tolerance_pct = 20

# Output load in F
[load]
cload = 1e-12

# ---------------------------------------------------------------------------
# Tunnelling and injection model
# ---------------------------------------------------------------------------

[model]
vx    = 1.0
vinj  = 0.25
alpha = 0.9
itun0 = 50e-15
iinj0 = 50e-15

[model.source]
vx    = "An Autozeroing Amplifier Using pFET Hot-Electron Injection, section 3, after equation (1)"
vinj  = "An Autozeroing Amplifier Using pFET Hot-Electron Injection, section 3, Figure 2 and after equation (4)"
alpha = "An Autozeroing Amplifier Using pFET Hot-Electron Injection, section 3, after equation (5)"
itun0 = "An Autozeroing Amplifier Using pFET Hot-Electron Injection, section 4, fit of Figure 3"
iinj0 = "An Autozeroing Amplifier Using pFET Hot-Electron Injection, section 4, equal to Itun0 at equilibrium after equation (6), fit of Figure 3"
