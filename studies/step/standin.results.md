Figures of the SG13G2 step bench at tt on the schematic, written by studies/step/standin.py.

## kit's cap_cmim

ngspice 74 s; post script exit status 1

    error: the output does not relax after t = 0.0102 s

## cap_cmim_plain, no series resistor

ngspice 4 s; post script exit status 0

    tau_s = 0.515773
    tau_up_s = 0.511876
    tau_down_s = 0.515773
    tau_model_s = 0.507368
    tau_drawn_s = 0.4788
    tau_error_pct = 1.65666
    step_error_pct = 0.475256
    step_error_up_pct = 0.261458
    step_error_down_pct = 0.475256
    vout_min_v = 0.448115
    vout_max_v = 0.642379
