* amp_invert_opcheck.sp    operating point of amp_invert against the sizer
{% include "amp_op.sp.j2" %}
