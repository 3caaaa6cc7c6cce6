* stands in for the corner header, which the rewrite keeps as an include
.include mismatch_models.pm
.param vdd=0.7
