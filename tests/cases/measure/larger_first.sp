Larger HD3 at the first bias
.param a_first = 80 a_second = 40
.include two_biases.inc
.end
