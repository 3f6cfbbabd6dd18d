HD3 of 0.99% at the first bias
.param a_first = 102.03 a_second = 50
.include two_biases.inc
.end
