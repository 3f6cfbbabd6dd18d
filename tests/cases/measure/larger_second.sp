Larger HD3 at the second bias
.param a_first = 40 a_second = 80
.include two_biases.inc
.end
