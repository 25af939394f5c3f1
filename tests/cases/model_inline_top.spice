* model_inline_top.spice
.include model_inline_part.spice
.subckt kept a b
r1 a b 1k
.ends kept
