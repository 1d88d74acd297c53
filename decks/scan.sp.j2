* muster-card size scan {{ family }}
{% for line in model_lines %}{{ line }}
{% endfor %}.option gmin={{ gmin }} itl1=500 itl2=200
.temp {{ temperature }}

* three copies a size: on current, linear and subthreshold, body at zero
vgon gon 0 {{ vgs_on }}
vgsub gsub 0 {{ vgs_subthreshold }}
vdon don 0 {{ vds_on }}
vdlin dlin 0 {{ vds_linear }}
{% for parameters in device_parameters %}
vm1_{{ loop.index0 }} don d1_{{ loop.index0 }} 0
x1_{{ loop.index0 }} d1_{{ loop.index0 }} gon 0 0 {{ device }} {{ parameters }}
vm2_{{ loop.index0 }} dlin d2_{{ loop.index0 }} 0
x2_{{ loop.index0 }} d2_{{ loop.index0 }} gon 0 0 {{ device }} {{ parameters }}
vm3_{{ loop.index0 }} dlin d3_{{ loop.index0 }} 0
x3_{{ loop.index0 }} d3_{{ loop.index0 }} gsub 0 0 {{ device }} {{ parameters }}
{% endfor %}
{% for chunk in saves %}.save {{ chunk }}
{% endfor %}
.op
.end
