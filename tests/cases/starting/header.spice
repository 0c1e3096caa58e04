* no models: the divider needs none
.option gmin=1e-15
