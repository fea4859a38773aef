magic
# Painted by cells/icdot_dor4_1/layout.tcl through tcl/icdot/paint.tcl. Do not edit.
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1842 2272 1852
rect -1298 -999 2310 1842
rect -1260 -1308 2272 -999
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 0 0 1012 261
rect 29 -17 63 0
<< scnmos >>
rect 180 47 210 131
rect 494 47 524 177
rect 583 47 613 177
rect 675 47 705 177
rect 767 47 797 177
rect 859 47 889 177
<< scpmoshvt >>
rect 94 297 124 497
rect 180 297 210 497
rect 278 413 438 497
rect 494 413 524 497
<< ndiff >>
rect 123 89 180 131
rect 123 55 135 89
rect 169 55 180 89
rect 123 47 180 55
rect 210 89 267 131
rect 210 55 221 89
rect 255 55 267 89
rect 210 47 267 55
rect 437 89 494 177
rect 437 55 449 89
rect 483 55 494 89
rect 437 47 494 55
rect 524 89 583 177
rect 524 55 535 89
rect 569 55 583 89
rect 524 47 583 55
rect 613 169 675 177
rect 613 135 627 169
rect 661 135 675 169
rect 613 47 675 135
rect 705 89 767 177
rect 705 55 719 89
rect 753 55 767 89
rect 705 47 767 55
rect 797 169 859 177
rect 797 135 811 169
rect 845 135 859 169
rect 797 47 859 135
rect 889 89 949 177
rect 889 55 903 89
rect 937 55 949 89
rect 889 47 949 55
<< pdiff >>
rect 37 479 94 497
rect 37 445 49 479
rect 83 445 94 479
rect 37 411 94 445
rect 37 377 49 411
rect 83 377 94 411
rect 37 343 94 377
rect 37 309 49 343
rect 83 309 94 343
rect 37 297 94 309
rect 124 479 180 497
rect 124 445 135 479
rect 169 445 180 479
rect 124 411 180 445
rect 124 377 135 411
rect 169 377 180 411
rect 124 343 180 377
rect 124 309 135 343
rect 169 309 180 343
rect 124 297 180 309
rect 210 472 278 497
rect 210 438 221 472
rect 255 438 278 472
rect 210 413 278 438
rect 438 472 494 497
rect 438 438 449 472
rect 483 438 494 472
rect 438 413 494 438
rect 524 472 581 497
rect 524 438 535 472
rect 569 438 581 472
rect 524 413 581 438
rect 210 404 263 413
rect 210 370 221 404
rect 255 370 263 404
rect 210 297 263 370
<< ndiffc >>
rect 135 55 169 89
rect 221 55 255 89
rect 449 55 483 89
rect 535 55 569 89
rect 627 135 661 169
rect 719 55 753 89
rect 811 135 845 169
rect 903 55 937 89
<< pdiffc >>
rect 49 445 83 479
rect 49 377 83 411
rect 49 309 83 343
rect 135 445 169 479
rect 135 377 169 411
rect 135 309 169 343
rect 221 438 255 472
rect 449 438 483 472
rect 535 438 569 472
rect 221 370 255 404
<< poly >>
rect 94 497 124 523
rect 180 497 210 523
rect 278 497 438 523
rect 494 497 524 523
rect 278 323 438 413
rect 94 234 124 297
rect 180 234 210 297
rect 278 289 326 323
rect 360 289 438 323
rect 278 279 438 289
rect 494 273 524 413
rect 571 357 625 373
rect 571 323 581 357
rect 615 323 625 357
rect 571 307 625 323
rect 755 357 809 373
rect 755 323 765 357
rect 799 323 809 357
rect 755 307 809 323
rect 482 257 536 273
rect 94 224 254 234
rect 94 190 204 224
rect 238 190 254 224
rect 482 223 492 257
rect 526 223 536 257
rect 482 207 536 223
rect 94 180 254 190
rect 180 131 210 180
rect 494 177 524 207
rect 583 177 613 307
rect 663 257 717 273
rect 663 223 673 257
rect 707 223 717 257
rect 663 207 717 223
rect 675 177 705 207
rect 767 177 797 307
rect 847 257 901 273
rect 847 223 857 257
rect 891 223 901 257
rect 847 207 901 223
rect 859 177 889 207
rect 180 21 210 47
rect 494 21 524 47
rect 583 21 613 47
rect 675 21 705 47
rect 767 21 797 47
rect 859 21 889 47
<< polycont >>
rect 326 289 360 323
rect 581 323 615 357
rect 765 323 799 357
rect 204 190 238 224
rect 492 223 526 257
rect 673 223 707 257
rect 857 223 891 257
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1012 561
rect 49 479 83 527
rect 119 445 135 479
rect 169 445 185 479
rect 221 472 255 527
rect 49 411 83 445
rect 49 343 83 377
rect 135 411 169 445
rect 221 404 255 438
rect 415 472 483 488
rect 535 472 569 527
rect 415 438 449 472
rect 519 438 535 472
rect 569 438 585 472
rect 415 422 483 438
rect 135 343 169 377
rect 205 370 221 404
rect 255 370 271 404
rect 49 293 83 309
rect 121 309 135 323
rect 169 309 326 323
rect 121 289 326 309
rect 360 289 376 323
rect 135 89 169 289
rect 204 224 238 240
rect 204 173 238 190
rect 415 173 449 422
rect 581 357 615 391
rect 765 357 799 391
rect 489 257 526 323
rect 581 289 615 323
rect 489 223 492 257
rect 489 207 526 223
rect 673 257 707 323
rect 765 289 799 323
rect 673 207 707 223
rect 857 257 891 323
rect 857 207 891 223
rect 204 169 861 173
rect 204 139 627 169
rect 611 135 627 139
rect 661 135 811 169
rect 845 135 861 169
rect 221 89 255 105
rect 119 55 135 89
rect 169 55 185 89
rect 221 17 255 55
rect 449 89 483 105
rect 519 55 535 89
rect 569 55 719 89
rect 753 55 903 89
rect 937 55 953 89
rect 449 17 483 55
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
rect 949 -17 983 17
<< metal1 >>
rect 0 561 1012 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1012 561
rect 0 496 1012 527
rect 0 17 1012 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 949 17
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
rlabel locali 489 207 526 323 0 CLK
port 1 nsew signal input
rlabel locali 581 289 615 391 0 A
port 2 nsew signal input
rlabel locali 673 207 707 323 0 B
port 3 nsew signal input
rlabel locali 765 289 799 391 0 C
port 4 nsew signal input
rlabel locali 857 207 891 323 0 D
port 5 nsew signal input
rlabel locali 121 289 376 323 0 Z
port 10 nsew signal output
rlabel metal1 29 -17 63 17 0 VGND
port 6 nsew ground bidirectional abutment
rlabel pwell 29 -17 63 17 0 VNB
port 7 nsew ground bidirectional
rlabel nwell 29 527 63 561 0 VPB
port 8 nsew power bidirectional
rlabel metal1 29 527 63 561 0 VPWR
port 9 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NPC 0 170 280 279 280 195 1012 377
string FIXED_BBOX 0 0 1012 544
string MASKHINTS_NSDM 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 582
string MASKHINTS_HVTP 0 250 1012 544
<< end >>
