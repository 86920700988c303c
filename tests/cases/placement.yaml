# netlists beside the read-once ones that the placer is proved on; each has at most
# five transistors in a row, so that the reference enumeration stays short
- name: shared_a
  stages: ["!(a&b | a&c)"]
- name: shared_a_or_d
  stages: ["!(a&b | a&c | d)"]
- name: shared_a_dual
  stages: ["!((a|b) & (a|c))"]
- name: shared_a_series
  stages: ["!(a&b&a)"]
- name: shared_a_and_b
  stages: ["!(a&b | b&c&a)"]
- name: nand2_two_fingers
  stages: ["!(a&b)"]
  fingers: {a: 2}
- name: inverter_three_fingers
  stages: ["!(a)"]
  fingers: 3
- name: buffer
  stages: ["x = !(a)", "!(x)"]
- name: nand_then_nor
  stages: ["x = !(a&b)", "!(x|c)"]
# optima that break an inner two-terminal net: W and WH here, A in the next
- name: inner_break_width
  stages: ["!((a|b) & (c|d) & e)"]
- name: inner_break_area
  stages: ["!((c | a&b) & (d|e))"]
