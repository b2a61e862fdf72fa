* {{ banner }}
.param wf = {{ widths[0] }}
.param lch = {{ lengths[0] }}

* {{ polarity }}-channel device with its source at 0; VG, VD and VB carry the sign
VG    g    0    0
VD    d    0    0
VB    b    0    0
XM    d    g    0    b    sky130_fd_pr__{{ device }} W={wf} L={lch} nf=1

.save v(g) i(vd) {% for name in quantities %}@m.xm.msky130_fd_pr__{{ device }}[{{ name }}] {% endfor %}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach width {{ widths | join(" ") }}
  foreach length {{ lengths | join(" ") }}
    alterparam wf = $width
    alterparam lch = $length
    reset
    foreach vsb {{ vsb | join(" ") }}
      alter vb dc = {{ -sign }} * $vsb
      foreach vds {{ vds | join(" ") }}
        alter vd dc = {{ sign }} * $vds
        dc vg 0 {{ sign * vgs_stop }} {{ sign * vgs_step }}

        * sweep point, then the device quantities
        let wcol   = 0 * v(g) + $width
        let lcol   = 0 * v(g) + $length
        let vsbcol = 0 * v(g) + $vsb
        let vdscol = 0 * v(g) + $vds
        let vgscol = {{ sign }} * v(g)
        let idcol  = {{ -sign }} * i(vd)
{%- for name in quantities %}
        let {{ name }}col = @m.xm.msky130_fd_pr__{{ device }}[{{ name }}]
{%- endfor %}
        wrdata table.txt wcol lcol vsbcol vdscol vgscol idcol {% for name in quantities %}{{ name }}col {% endfor %}
        destroy all
      end
    end
  end
end
.endc
.end
