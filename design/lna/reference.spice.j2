{#- sizes, in um -#}
{%- set reference_pair_fingers = reference_pair_fingers | default(2) %}
{%- set reference_pair_ratio = reference_pair_ratio | default(8) %}
{%- set reference_pair_w = reference_pair_w | default(20) %}
{%- set reference_pair_l = reference_pair_l | default(1) %}
{%- set reference_cascode_fingers = reference_cascode_fingers | default(1) %}
{%- set reference_cascode_w = reference_cascode_w | default(20) %}
{%- set reference_cascode_l = reference_cascode_l | default(0.5) %}
{%- set reference_bias_w = reference_bias_w | default(1.5) %}
{%- set reference_bias_l = reference_bias_l | default(2) %}
{%- set reference_mirror_model = reference_mirror_model | default("sky130_fd_pr__pfet_01v8_lvt") %}
{%- set reference_mirror_fingers = reference_mirror_fingers | default(1) %}
{%- set reference_mirror_w = reference_mirror_w | default(8) %}
{%- set reference_mirror_l = reference_mirror_l | default(4) %}
{%- set reference_feed_fingers = reference_feed_fingers | default(1) %}
{%- set reference_feed_w = reference_feed_w | default(10) %}
{%- set reference_feed_l = reference_feed_l | default(4) %}
{%- set reference_segments = reference_segments | default(2) %}
{%- set reference_segment_l = reference_segment_l | default(6.5) %}

{#- one kit instance a finger, junctions as our layout draws them -#}
{%- macro fingers(name, drain, gate, source, body, model, count, w, l) -%}
{%- for index in range(count) -%}
X{{ name }}{{ index }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ model }} ad={{ '%g' | format(0.14 * w) }} pd={{ '%g' | format(w + 0.28) }} as={{ '%g' | format(0.31 * w) }} ps={{ '%g' | format(w + 0.62) }} w={{ w }} l={{ l }}
{% endfor -%}
{%- endmacro %}
* lna_reference: self-biased beta multiplier, Iref = n VT ln(8) / R
.subckt lna_reference VDD VSS EN NBIAS PBIAS

* enable inverter
{{ fingers("inv_p", "enb", "EN", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", 1, 1, 0.15) -}}
{{ fingers("inv_n", "enb", "EN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1, 1, 0.15) }}
* weak inversion pair
{{ fingers("pair_a", "drain_a", "gate_n", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", reference_pair_fingers, reference_pair_w, reference_pair_l) -}}
{{ fingers("pair_b", "drain_b", "gate_n", "tail", "VSS", "sky130_fd_pr__nfet_01v8", reference_pair_fingers * reference_pair_ratio, reference_pair_w, reference_pair_l) }}
* resistor string
{% for index in range(reference_segments) -%}
Xr{{ index }} {{ "tail" if index == 0 else "string%d" % index }} {{ "VSS" if loop.last else "string%d" % (index + 1) }} VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l={{ '%g' | format(reference_segment_l + 0.16) }}
{% endfor %}
* pair cascodes
* Without them the pair's drains follow VDD, and its drain-induced barrier lowering against
* the 75 mV across the string moves Iref by about 10 %/V.
{{ fingers("cascode_a", "gate_n", "cascode", "drain_a", "VSS", "sky130_fd_pr__nfet_01v8", reference_cascode_fingers, reference_cascode_w, reference_cascode_l) -}}
{{ fingers("cascode_b", "gate_p", "cascode", "drain_b", "VSS", "sky130_fd_pr__nfet_01v8", reference_cascode_fingers, reference_cascode_w, reference_cascode_l) -}}
{{ fingers("cascode_bias", "cascode", "cascode", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1, reference_bias_w, reference_bias_l) }}
* pmos mirror
* The LVT mirror's gate sits 0.7 V above VSS at ss and 1.62 V, which leaves cascode_b 0.4 V;
* a pfet_01v8 mirror's gate sits near 0.15 V there, under the pair's drain.
{{ fingers("mirror_a", "gate_p", "gate_p", "VDD", "VDD", reference_mirror_model, reference_mirror_fingers, reference_mirror_w, reference_mirror_l) -}}
{{ fingers("mirror_b", "gate_n", "gate_p", "VDD", "VDD", reference_mirror_model, reference_mirror_fingers, reference_mirror_w, reference_mirror_l) -}}
{{ fingers("mirror_cascode", "cascode", "gate_p", "VDD", "VDD", reference_mirror_model, reference_mirror_fingers, reference_mirror_w, reference_mirror_l) -}}
{{ fingers("mirror_nbias", "NBIAS", "gate_p", "VDD", "VDD", reference_mirror_model, reference_mirror_fingers, reference_mirror_w, reference_mirror_l) -}}
{{ fingers("mirror_feed", "feed", "gate_p", "VDD", "VDD", reference_mirror_model, reference_mirror_fingers, reference_mirror_w, reference_mirror_l) }}
* output units
{{ fingers("nbias", "NBIAS", "NBIAS", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 2, 1, 1) -}}
{{ fingers("pbias", "PBIAS", "PBIAS", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", 2, 1, 1) }}
* pbias feed
* PBIAS sits 1.3 to 1.4 V below VDD, so the feed works with 0.3 to 0.6 V across it; a long
* feed in moderate inversion holds the PBIAS unit within 2 % of Iref at the locked corners.
{{ fingers("feed_bias", "feed", "feed", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", reference_feed_fingers, reference_feed_w, reference_feed_l) -}}
{{ fingers("feed", "PBIAS", "feed", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", reference_feed_fingers, reference_feed_w, reference_feed_l) }}
* start-up
* Two L = 20 fingers in series, since the kit's pfet_01v8 bins end at L = 20 um; one finger
* draws twice the 0.3 uA. The sense watches gate_n, not NBIAS: NBIAS rises as soon as the kick
* turns the mirror on, and released that early the core falls back and relaxes for a microsecond.
{{ fingers("start_pull_a", "pull", "enb", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", 1, 0.5, 20) -}}
{{ fingers("start_pull_b", "kick", "enb", "pull", "VDD", "sky130_fd_pr__pfet_01v8", 1, 0.5, 20) -}}
{{ fingers("start_sense", "kick", "gate_n", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1, reference_pair_w / 2, reference_pair_l) -}}
{{ fingers("start", "gate_p", "kick", "VSS", "VSS", "sky130_fd_pr__nfet_01v8_lvt", 1, 4, 0.15) }}
* The rising EN lifts the kick through a small capacitor, so the core starts within nanoseconds;
* the pull above only has to keep the zero-current state away. off_kick still conducts while enb
* falls and takes back part of the charge, so at ss, -40 C and 1.62 V the kick reaches only about
* 0.7 V, under a regular finger's threshold, and the start is an LVT finger.
Xstart_cap EN kick sky130_fd_pr__cap_mim_m3_2 w=10 l=10
* disable switches
{{ fingers("off_gate_n", "gate_n", "enb", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1, 1, 0.15) -}}
{{ fingers("off_gate_p", "gate_p", "EN", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", 1, 1, 0.15) -}}
{{ fingers("off_cascode", "cascode", "enb", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1, 1, 0.15) -}}
{{ fingers("off_feed", "feed", "enb", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1, 1, 0.15) -}}
{{ fingers("off_kick", "kick", "enb", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1, 1, 0.15) -}}
{{ fingers("off_nbias", "NBIAS", "enb", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", 1, 1, 0.15) -}}
{{ fingers("off_pbias", "PBIAS", "EN", "VDD", "VDD", "sky130_fd_pr__pfet_01v8", 1, 1, 0.15) -}}
.ends lna_reference
