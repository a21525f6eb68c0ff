magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nmos >>
rect 400 400 600 600
<< psubdiff >>
rect 0 0 1000 100
rect 0 900 l000 1000
rect 0 100 100 900
rect 900 100 1000 900
<< end >>
