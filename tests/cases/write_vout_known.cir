* VOUT with one known dip and one known peak after each group of writes
vout vout 0 pwl(0 1.4 1.9u 1.4 2u 1.3 2.1u 1.4
+ 6.9u 1.4 7u 1.398 7.1u 1.4 11.9u 1.4 12u 1.407 12.1u 1.4
+ 30.9u 1.4 31u 1.37 31.1u 1.4 35.9u 1.4 36u 1.41 36.1u 1.4
+ 46.9u 1.4 47u 1.395 47.1u 1.4 51.9u 1.4 52u 1.42 52.1u 1.4
+ 65.9u 1.4 66u 1.389 66.1u 1.4 66.9u 1.4 67u 1.404 67.1u 1.4)
rload vout 0 1k
