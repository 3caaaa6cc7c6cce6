* stands in for the corner header, which the rewrite keeps as an include
.param vdd=0.7
