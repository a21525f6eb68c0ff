magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -192 -192 1192 1192
<< pmos >>
rect 400 400 600 600
<< nsubdiff >>
rect 0 0 1000 100
rect 0 900 1000 1000
rect 0 100 100 900
rect 900 100 1000 900
rect -144 -144 500 -44
rect 501 -144 1144 -44
rect -144 1044 1144 1144
rect -144 -44 -44 1044
rect 1044 -44 1144 1044
<< end >>
