{#- Shared device lines. A device of several fingers is written as m devices of one
    finger's width, and a dummy sits at each end of a strip, shorted to its
    neighbour terminal. A unit that stands in an array (dummies false) has none,
    because the array's ring of dummy units gives every unit its neighbours. The
    kit's models draw one mismatch sample per instance and scale it by mult, so
    mult is given with m. -#}
{% macro width(size) %}{{ (size.w / size.fingers) | round(6) }}{% endmacro %}
{% macro count(size) %}{% if size.fingers > 1 %} m={{ size.fingers }} mult={{ size.fingers }}{% endif %}{% endmacro %}
{% macro fet(name, model, d, g, s, b, size, dummies=true) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} W={{ width(size) }} L={{ size.l }}{{ count(size) }}
{%- if dummies %}

X{{ name }}_ds {{ s }} {{ s }} {{ s }} {{ b }} {{ model }} W={{ width(size) }} L={{ size.l }}
{% set right = d if size.fingers % 2 else s -%}
X{{ name }}_dd {{ right }} {{ right }} {{ right }} {{ b }} {{ model }} W={{ width(size) }} L={{ size.l }}
{%- endif %}
{%- endmacro %}
{% macro pair(name, model, da, db, ga, gb, s, b, size, dummies=true) -%}
X{{ name }}a {{ da }} {{ ga }} {{ s }} {{ b }} {{ model }} W={{ width(size) }} L={{ size.l }}{{ count(size) }}
X{{ name }}b {{ db }} {{ gb }} {{ s }} {{ b }} {{ model }} W={{ width(size) }} L={{ size.l }}{{ count(size) }}
{%- if dummies %}

{% set outer_a = da if size.fingers % 2 else s -%}
{% set outer_b = db if size.fingers % 2 else s -%}
X{{ name }}_da {{ outer_a }} {{ outer_a }} {{ outer_a }} {{ b }} {{ model }} W={{ width(size) }} L={{ size.l }}
X{{ name }}_db {{ outer_b }} {{ outer_b }} {{ outer_b }} {{ b }} {{ model }} W={{ width(size) }} L={{ size.l }}
{%- endif %}
{%- endmacro %}
