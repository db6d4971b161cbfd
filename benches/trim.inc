* code chosen at typical by ron_trim, held at every corner
.param trim_code = 8
.param trim0 = {trim_code - 2*floor(trim_code/2)}
.param trim1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim3 = {floor(trim_code/8)}
