* {{ banner }}
{%- set d = devices %}
{%- set o = operating %}
{%- macro mos(name, dev, drain, gate, source, body) -%}
X{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} sky130_fd_pr__{{ dev.type }}_01v8 W={{ dev.w }} L={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}

* ----------------------------------------------------------------------------
* Rule: pass pair, replica and servo
* ----------------------------------------------------------------------------

.subckt rule yp ym sp sm c rlo rhi vbp vbn vbnc vfl vdd vss

* pass pair and replica on the shared gate c, which integrates the
* activation current against the replica current
{{ mos("PP", d.pass, "yp", "c", "sp",  "vss") }}
{{ mos("PM", d.pass, "ym", "c", "sm",  "vss") }}
{{ mos("R",  d.replica, "rd", "c", "rlo", "vss") }}
{{ mos("CG", d.gate_cap, "vss", "cz", "vss", "vss") }}
XRZ c cz vss sky130_fd_pr__res_xhigh_po W={{ o.resistor_w }} L={{ o.rz_l }}

* cascode from the gate into the replica drain
{{ mos("C", d.cascode, "c", "cg", "rd", "vss") }}

* folded-cascode booster holding rd at rhi, pair in its own well
{{ mos("BT", d.booster_tail, "tail", "vbp",  "vdd",  "vdd") }}
{{ mos("B1", d.booster_in,   "f1",   "rhi",  "tail", "tail") }}
{{ mos("B2", d.booster_in,   "f2",   "rd",   "tail", "tail") }}
{{ mos("N1", d.booster_sink, "f1",   "vbn",  "vss",  "vss") }}
{{ mos("N2", d.booster_sink, "f2",   "vbn",  "vss",  "vss") }}
{{ mos("K1", d.booster_cascode, "p1", "vbnc", "f1", "vss") }}
{{ mos("K2", d.booster_cascode, "cg", "vbnc", "f2", "vss") }}
{{ mos("P1", d.booster_load, "p1",   "p1",   "vdd",  "vdd") }}
{{ mos("P2", d.booster_load, "cg",   "p1",   "vdd",  "vdd") }}
{{ mos("BC", d.booster_cap,  "vss",  "cg",   "vss",  "vss") }}


* The resistor keeps the replica drain's pole above the servo's crossing at
* small activations, where the cascode carries little current. No current
* flows in it once the booster holds rd at rhi.
XGS rd rhi vss sky130_fd_pr__res_xhigh_po W={{ o.resistor_w }} L={{ o.gs_l }}

* idle floor
{{ mos("F", d.floor, "c", "vfl", "vdd", "vdd") }}

.ends rule

* ----------------------------------------------------------------------------
* Servo bias, once for the nine rules
* ----------------------------------------------------------------------------

.subckt servobias vbp vbn vbnc vfl rloref rhiref rlo rhi vdd vss

* sink and cascode gates of the boosters
{{ mos("SN", d.bias_copy,  "vbn",  "vbp",  "vdd", "vdd") }}
{{ mos("DN", d.booster_sink, "vbn", "vbn", "vss", "vss") }}
{{ mos("SC", d.bias_copy,  "vbnc", "vbp",  "vdd", "vdd") }}
{{ mos("DC", d.cascode_bias, "vbnc", "vbnc", "vss", "vss") }}

* floor, two mirror ratios below the vbp leg
{{ mos("FS", d.floor_source, "fn",  "vbp", "vdd", "vdd") }}
{{ mos("FN", d.floor_ndiode, "fn",  "fn",  "vss", "vss") }}
{{ mos("FC", d.floor_ncopy,  "vfl", "fn",  "vss", "vss") }}
{{ mos("FD", d.floor_pdiode, "vfl", "vfl", "vdd", "vdd") }}

* rlo and rhi from the reference's levels, each through a level amplifier
* that senses the output of a flipped follower. The follower sinks the
* replicas' current steps at a low impedance, and the amplifier holds its
* output on the level, so that vr and the window's centre keep the string's
* values. The amplifier has its own compensation and crosses well below the
* follower's loop.
{%- for side in ("lo", "hi") %}
XA{{ side }} r{{ side }}ref r{{ side }} vg{{ side }} vbp vdd vss tapamps
{{ mos("LF" ~ side, d.level_bias, "lx" ~ side, "vbp", "vdd", "vdd") }}
{{ mos("LM" ~ side, d.level, "lx" ~ side, "vg" ~ side, "r" ~ side, "vss") }}
{{ mos("LN" ~ side, d.level_sink, "r" ~ side, "lx" ~ side, "vss", "vss") }}
{{ mos("LC" ~ side, d.level_cap, "vss", "lx" ~ side, "vss", "vss") }}
{%- endfor %}

.ends servobias
