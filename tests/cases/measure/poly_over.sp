HD3 of 1.01% at the second bias
.param a_first = 50 a_second = 104.16
.include two_biases.inc
.end
