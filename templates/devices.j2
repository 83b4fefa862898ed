{#- Shared device lines. A dummy sits at each end of a strip, shorted to its neighbour terminal. -#}
{% macro fet(name, model, d, g, s, b, size) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} W={{ size.w }} L={{ size.l }}
X{{ name }}_ds {{ s }} {{ s }} {{ s }} {{ b }} {{ model }} W={{ size.w / size.fingers }} L={{ size.l }}
{% set right = d if size.fingers % 2 else s -%}
X{{ name }}_dd {{ right }} {{ right }} {{ right }} {{ b }} {{ model }} W={{ size.w / size.fingers }} L={{ size.l }}
{%- endmacro %}
{% macro pair(name, model, da, db, ga, gb, s, b, size) -%}
X{{ name }}a {{ da }} {{ ga }} {{ s }} {{ b }} {{ model }} W={{ size.w }} L={{ size.l }}
X{{ name }}b {{ db }} {{ gb }} {{ s }} {{ b }} {{ model }} W={{ size.w }} L={{ size.l }}
{% set outer_a = da if size.fingers % 2 else s -%}
{% set outer_b = db if size.fingers % 2 else s -%}
X{{ name }}_da {{ outer_a }} {{ outer_a }} {{ outer_a }} {{ b }} {{ model }} W={{ size.w / size.fingers }} L={{ size.l }}
X{{ name }}_db {{ outer_b }} {{ outer_b }} {{ outer_b }} {{ b }} {{ model }} W={{ size.w / size.fingers }} L={{ size.l }}
{%- endmacro %}
