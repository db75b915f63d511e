* Bench aids: smooth logic level, so the solver sees no step
.func lvl(x, supply) {0.5*(1 + tanh(20*(x/supply - 0.5)))}
