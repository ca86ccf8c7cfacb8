* TRIM
* code 0 through 1 kohm
vtrim0 trimsource0 0 0
vtrim1 trimsource1 0 0
vtrim2 trimsource2 0 0
vtrim3 trimsource3 0 0
rtrim0 trimsource0 trim0 1k
rtrim1 trimsource1 trim1 1k
rtrim2 trimsource2 trim2 1k
rtrim3 trimsource3 trim3 1k
.include "dctrim_matched.inc"
