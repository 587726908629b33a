* run cost test: passive parts only
r1 a 0 1k
c1 a 0 1f
.end
