* Reading constants. Written by scripts/fit_constants.py, do not edit.
.param alpha=10.876130449252955 map0=-285.7143713416326 map1=764.0345533097319 map2=-65.5573638132246
