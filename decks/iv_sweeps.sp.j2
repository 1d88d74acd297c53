* muster-card I-V sweeps {{ family }} {{ plan }}
{% for line in model_lines %}{{ line }}
{% endfor %}* reltol 1e-6: with ngspice's default of 1e-3 the Newton loop stops while the drain
* source's current is still up to 1e-3 off, ten times the Python-against-ngspice bound
.option gmin={{ gmin }} itl1=500 itl2=200 reltol=1e-6
.temp {{ temperature }}

* sweeps 1 and 3: gate and body swept, drain fixed
vg g 0 0
vb b 0 0
vlin dlin 0 {{ vds_linear }}
vsat dsat 0 {{ vdd }}
{% for parameters in device_parameters %}
vm1_{{ loop.index0 }} dlin d1_{{ loop.index0 }} 0
x1_{{ loop.index0 }} d1_{{ loop.index0 }} g 0 b {{ device }} {{ parameters }}
vm3_{{ loop.index0 }} dsat d3_{{ loop.index0 }} 0
x3_{{ loop.index0 }} d3_{{ loop.index0 }} g 0 b {{ device }} {{ parameters }}
{% endfor %}
* sweeps 2 and 4: drain swept, gate stepped, body at zero and at its maximum
vd d 0 0
vg2 g2 0 0
vb4 b4 0 {{ vbs_max }}
{% for parameters in device_parameters %}
vm2_{{ loop.index0 }} d d2_{{ loop.index0 }} 0
x2_{{ loop.index0 }} d2_{{ loop.index0 }} g2 0 0 {{ device }} {{ parameters }}
vm4_{{ loop.index0 }} d d4_{{ loop.index0 }} 0
x4_{{ loop.index0 }} d4_{{ loop.index0 }} g2 0 b4 {{ device }} {{ parameters }}
{% endfor %}
{% for chunk in saves %}.save {{ chunk }}
{% endfor %}
.dc vg {{ vgs.start }} {{ vgs.stop }} {{ vgs.step }} vb {{ vbs.start }} {{ vbs.stop }} {{ vbs.step }}
.dc vd {{ vds.start }} {{ vds.stop }} {{ vds.step }} vg2 {{ vgo.start }} {{ vgo.stop }} {{ vgo.step }}
.end
