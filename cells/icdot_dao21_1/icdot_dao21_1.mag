magic
# Painted by cells/icdot_dao21_1/layout.tcl through tcl/icdot/paint.tcl. Do not edit.
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1842 1996 1852
rect -1298 -999 2034 1842
rect -1260 -1308 1996 -999
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 0 736 261
rect 29 -17 63 0
<< scnmos >>
rect 163 47 193 131
rect 258 47 288 177
rect 343 47 373 177
rect 439 47 469 177
rect 535 47 565 177
rect 619 47 649 177
<< scpmoshvt >>
rect 79 297 109 497
rect 163 297 193 497
rect 258 413 288 497
rect 342 413 502 497
<< ndiff >>
rect 208 131 258 177
rect 107 89 163 131
rect 107 55 119 89
rect 153 55 163 89
rect 107 47 163 55
rect 193 89 258 131
rect 193 55 203 89
rect 237 55 258 89
rect 193 47 258 55
rect 288 89 343 177
rect 288 55 298 89
rect 332 55 343 89
rect 288 47 343 55
rect 373 47 439 177
rect 469 157 535 177
rect 469 123 485 157
rect 519 123 535 157
rect 469 47 535 123
rect 565 89 619 177
rect 565 55 575 89
rect 609 55 619 89
rect 565 47 619 55
rect 649 89 705 177
rect 649 55 659 89
rect 693 55 705 89
rect 649 47 705 55
<< pdiff >>
rect 27 485 79 497
rect 27 451 35 485
rect 69 451 79 485
rect 27 297 79 451
rect 109 339 163 497
rect 109 305 119 339
rect 153 305 163 339
rect 109 297 163 305
rect 193 489 258 497
rect 193 455 203 489
rect 237 455 258 489
rect 193 413 258 455
rect 288 455 342 497
rect 288 421 298 455
rect 332 421 342 455
rect 288 413 342 421
rect 502 485 554 497
rect 502 451 512 485
rect 546 451 554 485
rect 502 413 554 451
rect 193 297 243 413
<< ndiffc >>
rect 119 55 153 89
rect 203 55 237 89
rect 298 55 332 89
rect 485 123 519 157
rect 575 55 609 89
rect 659 55 693 89
<< pdiffc >>
rect 35 451 69 485
rect 119 305 153 339
rect 203 455 237 489
rect 298 421 332 455
rect 512 451 546 485
<< poly >>
rect 79 497 109 523
rect 163 497 193 523
rect 258 497 288 523
rect 342 497 502 523
rect 645 459 699 475
rect 645 425 655 459
rect 689 425 699 459
rect 79 265 109 297
rect 163 265 193 297
rect 258 265 288 413
rect 342 387 502 413
rect 645 387 699 425
rect 472 357 699 387
rect 25 249 193 265
rect 25 215 35 249
rect 69 235 193 249
rect 69 215 79 235
rect 25 199 79 215
rect 163 131 193 235
rect 235 249 289 265
rect 235 215 245 249
rect 279 215 289 249
rect 235 199 289 215
rect 331 249 385 265
rect 331 215 341 249
rect 375 215 385 249
rect 331 199 385 215
rect 427 249 481 265
rect 427 215 437 249
rect 471 215 481 249
rect 427 199 481 215
rect 523 249 577 265
rect 523 215 533 249
rect 567 215 577 249
rect 523 199 577 215
rect 619 249 673 265
rect 619 215 629 249
rect 663 215 673 249
rect 619 199 673 215
rect 258 177 288 199
rect 343 177 373 199
rect 439 177 469 199
rect 535 177 565 199
rect 619 177 649 199
rect 163 21 193 47
rect 258 21 288 47
rect 343 21 373 47
rect 439 21 469 47
rect 535 21 565 47
rect 619 21 649 47
<< polycont >>
rect 655 425 689 459
rect 35 215 69 249
rect 245 215 279 249
rect 341 215 375 249
rect 437 215 471 249
rect 533 215 567 249
rect 629 215 663 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 19 485 85 527
rect 19 451 35 485
rect 69 451 85 485
rect 187 489 253 527
rect 187 455 203 489
rect 237 455 253 489
rect 512 485 546 527
rect 298 455 332 471
rect 512 435 546 451
rect 655 459 701 475
rect 298 417 332 421
rect 35 383 332 417
rect 655 409 701 425
rect 35 249 69 383
rect 397 357 523 391
rect 103 305 119 339
rect 153 323 169 339
rect 155 305 169 323
rect 35 157 69 215
rect 119 289 121 305
rect 119 89 155 289
rect 213 255 247 323
rect 305 289 431 323
rect 341 249 375 289
rect 465 249 499 357
rect 581 323 615 391
rect 213 215 245 221
rect 279 215 295 249
rect 421 215 437 249
rect 471 215 499 249
rect 533 289 615 323
rect 533 249 567 289
rect 673 255 707 323
rect 613 215 629 249
rect 663 221 673 249
rect 663 215 707 221
rect 341 199 375 215
rect 533 199 567 215
rect 469 123 485 157
rect 519 123 535 157
rect 203 89 237 105
rect 659 89 693 105
rect 103 55 119 89
rect 153 55 169 89
rect 282 55 298 89
rect 332 55 575 89
rect 609 55 625 89
rect 203 17 237 55
rect 659 17 693 55
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 667 425 689 459
rect 689 425 701 459
rect 121 305 153 323
rect 153 305 155 323
rect 35 123 69 157
rect 121 289 155 305
rect 213 249 247 255
rect 213 221 245 249
rect 245 221 247 249
rect 673 221 707 255
rect 485 123 519 157
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 561 736 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 655 459 713 465
rect 655 456 667 459
rect 115 428 667 456
rect 115 323 161 428
rect 655 425 667 428
rect 701 425 713 459
rect 655 419 713 425
rect 115 289 121 323
rect 155 289 161 323
rect 115 277 161 289
rect 201 255 259 261
rect 201 221 213 255
rect 247 252 259 255
rect 661 255 719 261
rect 661 252 673 255
rect 247 224 673 252
rect 247 221 259 224
rect 201 215 259 221
rect 661 221 673 224
rect 707 221 719 255
rect 661 215 719 221
rect 29 157 75 169
rect 29 123 35 157
rect 69 154 75 157
rect 479 157 525 169
rect 479 154 485 157
rect 69 126 485 154
rect 69 123 75 126
rect 29 111 75 123
rect 479 123 485 126
rect 519 123 525 157
rect 479 111 525 123
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
rlabel locali 245 215 247 221 0 CLK
port 1 nsew signal input
rlabel locali 397 357 523 391 0 A1
port 2 nsew signal input
rlabel locali 305 289 431 323 0 A2
port 3 nsew signal input
rlabel locali 581 289 615 391 0 B1
port 4 nsew signal input
rlabel locali 119 89 155 305 0 Z
port 9 nsew signal output
rlabel metal1 29 -17 63 17 0 VGND
port 5 nsew ground bidirectional abutment
rlabel pwell 29 -17 63 17 0 VNB
port 6 nsew ground bidirectional
rlabel nwell 29 527 63 561 0 VPB
port 7 nsew power bidirectional
rlabel metal1 29 527 63 561 0 VPWR
port 8 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NPC 0 193 200 269 200 195 736 269 635 405 709 479
string FIXED_BBOX 0 0 736 544
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_HVTP 0 250 736 544
<< end >>
