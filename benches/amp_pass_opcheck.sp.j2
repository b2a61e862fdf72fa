* amp_pass_opcheck.sp    operating point of amp_pass against the sizer
{% include "amp_op.sp.j2" %}
