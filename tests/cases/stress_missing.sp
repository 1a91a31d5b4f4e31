Stress probe case with an undefined block
x1 in out nowhere
.end
