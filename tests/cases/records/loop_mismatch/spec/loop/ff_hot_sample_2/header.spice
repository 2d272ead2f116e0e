.option seed=2 method=gear reltol=1e-4
