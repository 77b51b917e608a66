* Reading constants. Written by scripts/fit_constants.py, do not edit.
.param alpha=10.876225983517585 map0=-285.7339263783169 map1=764.0886349689882 map2=-65.54413796112779
