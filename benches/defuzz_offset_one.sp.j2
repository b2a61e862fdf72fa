* {{ banner }}
{%- from "_defuzz_common.j2" import block, set_state with context %}
* Design review case R1: c5 alone at full scale and every consequent at
* {{ middle }} V, so that nothing averages the offsets of the rules, and out - {{ middle }} V.
* Its first guess is the block's operating point at tt in this state.
{{ block(waves={5: full}) }}

.control
op
let value = (v(out) - {{ middle }}) * 1e3
echo "offset_c5_mv = $&value"
.endc
.end
