* non-reciprocal two-port: s21 != s12
.subckt amp a b
ra a 0 150
rb b 0 80
rf a b 400
g1 b 0 a 0 0.08
.ends
