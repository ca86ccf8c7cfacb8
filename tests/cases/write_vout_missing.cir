* no VOUT at all, only another node
vother other 0 1
rload other 0 1k
