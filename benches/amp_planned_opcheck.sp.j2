* amp_planned_opcheck.sp    operating point of amp_planned against the sizer
{% include "amp_op.sp.j2" %}
