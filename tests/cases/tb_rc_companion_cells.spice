* tb_rc_companion's divider: a circuit of its own, rendered as its deck is (temp @TEMP@)
Vd top 0 1
Ra top mid 1k
Rb mid 0 1k
.end
