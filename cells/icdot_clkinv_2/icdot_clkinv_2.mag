magic
# Painted by cells/icdot_clkinv_2/layout.tcl through tcl/icdot/paint.tcl. Do not edit.
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 0 368 261
rect 29 -17 63 0
<< scnmos >>
rect 86 47 116 131
rect 172 47 202 131
<< scpmoshvt >>
rect 86 297 116 497
rect 172 297 202 497
rect 258 297 288 497
<< ndiff >>
rect 33 106 86 131
rect 33 72 41 106
rect 75 72 86 106
rect 33 47 86 72
rect 116 106 172 131
rect 116 72 127 106
rect 161 72 172 106
rect 116 47 172 72
rect 202 106 255 131
rect 202 72 213 106
rect 247 72 255 106
rect 202 47 255 72
<< pdiff >>
rect 33 479 86 497
rect 33 445 41 479
rect 75 445 86 479
rect 33 411 86 445
rect 33 377 41 411
rect 75 377 86 411
rect 33 343 86 377
rect 33 309 41 343
rect 75 309 86 343
rect 33 297 86 309
rect 116 479 172 497
rect 116 445 127 479
rect 161 445 172 479
rect 116 411 172 445
rect 116 377 127 411
rect 161 377 172 411
rect 116 343 172 377
rect 116 309 127 343
rect 161 309 172 343
rect 116 297 172 309
rect 202 479 258 497
rect 202 445 213 479
rect 247 445 258 479
rect 202 411 258 445
rect 202 377 213 411
rect 247 377 258 411
rect 202 297 258 377
rect 288 479 341 497
rect 288 445 299 479
rect 333 445 341 479
rect 288 411 341 445
rect 288 377 299 411
rect 333 377 341 411
rect 288 343 341 377
rect 288 309 299 343
rect 333 309 341 343
rect 288 297 341 309
<< ndiffc >>
rect 41 72 75 106
rect 127 72 161 106
rect 213 72 247 106
<< pdiffc >>
rect 41 445 75 479
rect 41 377 75 411
rect 41 309 75 343
rect 127 445 161 479
rect 127 377 161 411
rect 127 309 161 343
rect 213 445 247 479
rect 213 377 247 411
rect 299 445 333 479
rect 299 377 333 411
rect 299 309 333 343
<< poly >>
rect 86 497 116 523
rect 172 497 202 523
rect 258 497 288 523
rect 86 238 116 297
rect 172 238 202 297
rect 258 238 288 297
rect 22 228 288 238
rect 22 194 38 228
rect 72 194 288 228
rect 22 184 288 194
rect 86 131 116 184
rect 172 131 202 184
rect 86 21 116 47
rect 172 21 202 47
<< polycont >>
rect 38 194 72 228
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 41 479 75 527
rect 213 479 247 527
rect 111 445 127 479
rect 161 445 177 479
rect 283 445 299 479
rect 333 445 349 479
rect 41 411 75 445
rect 41 343 75 377
rect 127 411 161 445
rect 127 343 161 377
rect 213 411 247 445
rect 213 361 247 377
rect 299 411 333 445
rect 41 293 75 309
rect 121 309 127 323
rect 299 343 333 377
rect 161 309 299 323
rect 121 289 333 309
rect 29 228 72 255
rect 29 194 38 228
rect 29 153 72 194
rect 127 106 161 289
rect 25 72 41 106
rect 75 72 91 106
rect 41 17 75 72
rect 127 56 161 72
rect 213 106 247 122
rect 213 17 247 72
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 368 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 496 368 527
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
rlabel locali 29 153 72 255 0 A
port 1 nsew signal input
rlabel locali 121 289 333 323 0 Y
port 6 nsew signal output
rlabel metal1 29 -17 63 17 0 VGND
port 2 nsew ground bidirectional abutment
rlabel pwell 29 -17 63 17 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 29 527 63 561 0 VPB
port 4 nsew power bidirectional
rlabel metal1 29 527 63 561 0 VPWR
port 5 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NPC 0 174 368 269
string FIXED_BBOX 0 0 368 544
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
string MASKHINTS_HVTP 0 250 368 544
<< end >>
