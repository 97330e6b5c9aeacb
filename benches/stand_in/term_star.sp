* term_star behavioural stand-in, development lanes only

.subckt term_star pad_a pad_b pad_c term_en vdd vss
Ra pad_a star 50
Rb pad_b star 50
Rc pad_c star 50
Cstar star vss 10p
.ends term_star
