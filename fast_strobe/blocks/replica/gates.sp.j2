{# Drawn logic gates (sky130_fd_pr 1.8 V devices only; mult equals m). #}
{% macro inv(name, a, y, wn, wp, l, m=1) %}
X{{ name }}N {{ y }} {{ a }} VSS VSS sky130_fd_pr__nfet_01v8 w={{ wn }} l={{ l }} m={{ m }} mult={{ m }}
X{{ name }}P {{ y }} {{ a }} VDD VDD sky130_fd_pr__pfet_01v8 w={{ wp }} l={{ l }} m={{ m }} mult={{ m }}
{% endmacro %}
{% macro nand2(name, a, b, y, wn, wp, l, m=1) %}
X{{ name }}NA {{ y }} {{ a }} {{ name }}_x VSS sky130_fd_pr__nfet_01v8 w={{ wn }} l={{ l }} m={{ m }} mult={{ m }}
X{{ name }}NB {{ name }}_x {{ b }} VSS VSS sky130_fd_pr__nfet_01v8 w={{ wn }} l={{ l }} m={{ m }} mult={{ m }}
X{{ name }}PA {{ y }} {{ a }} VDD VDD sky130_fd_pr__pfet_01v8 w={{ wp }} l={{ l }} m={{ m }} mult={{ m }}
X{{ name }}PB {{ y }} {{ b }} VDD VDD sky130_fd_pr__pfet_01v8 w={{ wp }} l={{ l }} m={{ m }} mult={{ m }}
{% endmacro %}
