* shared supply
Vsupply vsupply 0 dc {vdd} ac 0
Rsupply vsupply vsupply_r {{ bench.supply_r }}
Lsupply vsupply_r vdd_shared {{ bench.supply_l }}
Vsense vdd_shared vdd_cell dc 0

* cell under test
Xdut vdd_cell 0 in out fg ibias autozero_amp
Cload out 0 {{ bench.cload }}

* platform reference
Iref vsupply nref dc {{ '{' }}{{ bench.ibias }}*bias_scale{{ '}' }}
XMref nref nref 0 0 {{ kit.nfet }} w={{ bench.mirror_w }}{{ kit.unit }} l={{ bench.mirror_l }}{{ kit.unit }}
XMsink ibias nref 0 0 {{ kit.nfet }} w={{ bench.mirror_w }}{{ kit.unit }} l={{ bench.mirror_l }}{{ kit.unit }}

* logic block on the shared supply
Vclock clock 0 {{ clock }}
Xlogic vdd_shared 0 clock logic_block

.subckt logic_block vpwr vgnd clock
{%- for stage in range(logic.stages) %}
Xdivide{{ stage + 1 }} {{ logic.flop_pins.format(clock="clock" if stage == 0 else "q%d" % stage, d="qn%d" % (stage + 1), q="q%d" % (stage + 1), qn="qn%d" % (stage + 1), vpwr="vpwr", vgnd="vgnd", reset=logic_reset) }} {{ kit.stdcell_prefix }}{{ logic.flop }}
{%- endfor %}
{%- for cell in logic.buffers %}
Xbuffer{{ loop.index }} {{ logic.buffer_pins.format(a="clock" if loop.first else "buffered%d" % (loop.index - 1), x="buffered%d" % loop.index, vpwr="vpwr", vgnd="vgnd") }} {{ kit.stdcell_prefix }}{{ cell }}
{%- endfor %}
Cbuffered buffered{{ logic.buffers | length }} vgnd {{ logic.load }}
{%- for index in range(logic.decaps) %}
Xdecap{{ index + 1 }} {{ logic.decap_pins.format(vpwr="vpwr", vgnd="vgnd") }} {{ kit.stdcell_prefix }}{{ logic.decap }}
{%- endfor %}
.ends logic_block
