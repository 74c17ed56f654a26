* tt without models, for the bench tests
.option seed=1
.temp 27
.param vdd=3.3
