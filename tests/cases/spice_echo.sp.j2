* spice_echo: a supply and printed lines only, corner {{ corner }} ({{ process }})
.temp {{ temp }}
vdd vdd 0 {{ vdd }}

.control
op
let supply = v(vdd)
print supply
{% if seed is defined %}
echo seed = {{ seed }}
{% endif %}
{% for line in lines %}
{{ line }}
{% endfor %}
.endc
.end
