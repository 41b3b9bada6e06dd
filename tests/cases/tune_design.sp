tune_design: the design-current lines of a delay cell deck, for the tune current's parser

* tune DAC design current, tune_unit x (tune_fixed + code)
.param tune_unit = 4u
.param tune_fixed = 7
.param delay_code = 0

.end
