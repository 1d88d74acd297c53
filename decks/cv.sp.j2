* muster-card C-V points {{ family }}
{% for line in model_lines %}{{ line }}
{% endfor %}.option gmin={{ gmin }}
.temp {{ temperature }}

* one copy a bias point; the driven terminal carries the AC source
{% for point in points %}
vg{{ loop.index0 }} g{{ loop.index0 }} 0 dc {{ point.vg }}{% if point.drive == "g" %} ac 1{% endif %}

vd{{ loop.index0 }} d{{ loop.index0 }} 0 dc {{ point.vd }}{% if point.drive == "d" %} ac 1{% endif %}

vb{{ loop.index0 }} b{{ loop.index0 }} 0 dc {{ point.vb }}
x{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} 0 b{{ loop.index0 }} {{ device }} {{ device_parameters[loop.index0] }}
{% endfor %}
.ac lin 1 {{ frequency }} {{ frequency }}
.end
