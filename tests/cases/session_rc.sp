rc charge for the pipe session
V1 IN 0 1.0000
R1 IN OUT 1k
C1 OUT 0 1p
V2 REF 0 PWL(0n 0 10n 1.0000)
.ic v(out)=0
.end
