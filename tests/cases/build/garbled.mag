magic
tech sky130A
magscale 1 2
<< locali
rect 0 0 zz 10
this is not a layout
