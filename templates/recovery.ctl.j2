* fg held {{ recovery }} V below equilibrium, as after a charge error at power-up;
* a positive net current into fg drives it back
setplot const
let fg_low = held - {{ recovery }}
alter @Vhold[dc] = const.fg_low
op
let recovery = i(Vhold) * 1e15
echo "fg_low_net_fa = $&recovery"
alter @Vhold[dc] = const.held
