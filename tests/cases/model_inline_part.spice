* model_inline_part.spice
.subckt dropped a b
r1 a b 2k
.ends dropped
.subckt other a b
r1 a b 3k
.ends other
