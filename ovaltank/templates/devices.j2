{% macro pin_labels(symbol, name, x, y, nets) -%}
{% for pin, net in nets.items() -%}
{% set at = pin_at(symbol, pin) -%}
C {lab_pin.sym} {{ x + at[0] }} {{ y + at[1] }} 0 0 {name=l_{{ name }}_{{ pin }} sig_type=std_logic lab={{ net }}}
{% endfor -%}
{%- endmacro %}

{% macro mos(symbol, name, x, y, width, length, fingers, nets) -%}
C {sg13g2_pr/{{ symbol }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
l={{ length | um }}
w={{ width | um }}
ng={{ fingers }}
m=1
model={{ symbol }}
spiceprefix=X
}
{{ pin_labels(symbol, name, x, y, nets) }}
{%- endmacro %}

{% macro mim(name, x, y, width, length, nets) -%}
C {sg13g2_pr/cap_cmim.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
model=cap_cmim
w={{ width | um }}
l={{ length | um }}
m=1
spiceprefix=X
}
{{ pin_labels("cap_cmim", name, x, y, nets) }}
{%- endmacro %}

{% macro port(kind, name, x, y) -%}
C {{ '{' }}{{ kind }}.sym{{ '}' }} {{ x }} {{ y }} 0 0 {name=p_{{ name }} lab={{ name }}}
{%- endmacro %}

{% macro inductor(name, x, y, width, spacing, diameter, turns, nets) -%}
C {sg13g2_pr/inductor3.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
w={{ width | um }}
s={{ spacing | um }}
d={{ diameter | um }}
nr_r={{ turns }}
m=1
device=inductor3
spiceprefix=X
}
{{ pin_labels("inductor3", name, x, y, nets) }}
{%- endmacro %}

{% macro resistor(model, name, x, y, width, length, body, nets) -%}
C {sg13g2_pr/{{ model }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
w={{ width | um }}
l={{ length | um }}
model={{ model }}
body={{ body }}
spiceprefix=X
b=0
m=1
}
{{ pin_labels(model, name, x, y, nets) }}
{%- endmacro %}

{% macro rhigh(name, x, y, width, length, body, nets) -%}
{{ resistor("rhigh", name, x, y, width, length, body, nets) }}
{%- endmacro %}

{% macro rppd(name, x, y, width, length, body, nets) -%}
{{ resistor("rppd", name, x, y, width, length, body, nets) }}
{%- endmacro %}

{% macro varactor_bank_b(varactor) -%}
{{ mos("sg13_lv_nmos", "MB1", 100, 0, varactor.b_finger_width * varactor.b_fingers, varactor.b_length,
       varactor.b_fingers, {"D": "VSS", "G": "GP", "S": "VSS", "B": "VSS"}) }}
{{ mos("sg13_lv_nmos", "MB2", 200, 0, varactor.b_finger_width * varactor.b_fingers, varactor.b_length,
       varactor.b_fingers, {"D": "VSS", "G": "GN", "S": "VSS", "B": "VSS"}) }}
{{ mim("CB1", 100, -200, varactor.mim_width, varactor.mim_length, {"c0": "OUTP", "c1": "GP"}) }}
{{ mim("CB2", 200, -200, varactor.mim_width, varactor.mim_length, {"c0": "OUTN", "c1": "GN"}) }}
{{ rhigh("RB1", 300, -200, varactor.resistor_width, varactor.resistor_length, "VSS", {"P": "GP", "M": "VTUNEN"}) }}
{{ rhigh("RB2", 400, -200, varactor.resistor_width, varactor.resistor_length, "VSS", {"P": "GN", "M": "VTUNEN"}) }}
{%- endmacro %}
