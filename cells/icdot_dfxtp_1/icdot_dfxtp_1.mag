magic
# Painted by cells/icdot_dfxtp_1/layout.tcl through tcl/icdot/paint.tcl. Do not edit.
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1842 3008 1852
rect -1298 -999 3046 1842
rect -1260 -1308 3008 -999
<< nwell >>
rect -38 261 1786 582
<< pwell >>
rect 0 0 1748 261
rect 29 -17 63 0
<< scnmos >>
rect 84 47 114 175
rect 265 47 295 131
rect 351 47 381 131
rect 437 47 467 131
rect 571 47 601 175
rect 689 47 719 131
rect 785 47 815 131
rect 957 47 987 131
rect 1056 47 1086 177
rect 1254 47 1284 175
rect 1349 47 1379 177
rect 1547 47 1577 131
<< scpmoshvt >>
rect 84 297 114 497
rect 179 306 209 390
rect 265 306 295 390
rect 394 306 424 390
rect 571 297 601 497
rect 785 297 815 381
rect 871 297 901 381
rect 957 297 987 381
rect 1056 297 1086 497
rect 1254 297 1284 497
rect 1349 297 1379 497
rect 1547 350 1577 497
rect 1633 350 1663 497
<< ndiff >>
rect 27 97 84 175
rect 27 63 39 97
rect 73 63 84 97
rect 27 47 84 63
rect 114 131 164 175
rect 521 131 571 175
rect 114 106 265 131
rect 114 72 125 106
rect 159 72 265 106
rect 114 47 265 72
rect 295 103 351 131
rect 295 69 306 103
rect 340 69 351 103
rect 295 47 351 69
rect 381 103 437 131
rect 381 69 392 103
rect 426 69 437 103
rect 381 47 437 69
rect 467 89 571 131
rect 467 55 485 89
rect 519 55 571 89
rect 467 47 571 55
rect 601 131 658 175
rect 1006 131 1056 177
rect 601 106 689 131
rect 601 72 612 106
rect 646 72 689 106
rect 601 47 689 72
rect 719 106 785 131
rect 719 72 740 106
rect 774 72 785 106
rect 719 47 785 72
rect 815 106 957 131
rect 815 72 912 106
rect 946 72 957 106
rect 815 47 957 72
rect 987 97 1056 131
rect 987 63 1005 97
rect 1039 63 1056 97
rect 987 47 1056 63
rect 1086 169 1143 177
rect 1299 175 1349 177
rect 1086 135 1097 169
rect 1131 135 1143 169
rect 1086 97 1143 135
rect 1086 63 1097 97
rect 1131 63 1143 97
rect 1086 47 1143 63
rect 1197 106 1254 175
rect 1197 72 1209 106
rect 1243 72 1254 106
rect 1197 47 1254 72
rect 1284 97 1349 175
rect 1284 63 1295 97
rect 1329 63 1349 97
rect 1284 47 1349 63
rect 1379 169 1436 177
rect 1379 135 1390 169
rect 1424 135 1436 169
rect 1379 97 1436 135
rect 1379 63 1390 97
rect 1424 63 1436 97
rect 1379 47 1436 63
rect 1490 97 1547 131
rect 1490 63 1502 97
rect 1536 63 1547 97
rect 1490 47 1547 63
rect 1577 106 1634 131
rect 1577 72 1588 106
rect 1622 72 1634 106
rect 1577 47 1634 72
<< pdiff >>
rect 27 451 84 497
rect 27 417 39 451
rect 73 417 84 451
rect 27 383 84 417
rect 27 349 39 383
rect 73 349 84 383
rect 27 297 84 349
rect 114 390 164 497
rect 482 485 571 497
rect 482 451 507 485
rect 541 451 571 485
rect 482 417 571 451
rect 482 390 507 417
rect 114 349 179 390
rect 114 315 125 349
rect 159 315 179 349
rect 114 306 179 315
rect 209 365 265 390
rect 209 331 220 365
rect 254 331 265 365
rect 209 306 265 331
rect 295 365 394 390
rect 295 331 349 365
rect 383 331 394 365
rect 295 306 394 331
rect 424 383 507 390
rect 541 383 571 417
rect 424 306 571 383
rect 114 297 164 306
rect 482 297 571 306
rect 601 425 660 497
rect 601 391 612 425
rect 646 391 660 425
rect 1002 467 1056 497
rect 1002 433 1012 467
rect 1046 433 1056 467
rect 601 381 660 391
rect 1002 381 1056 433
rect 601 357 785 381
rect 601 323 612 357
rect 646 356 785 357
rect 646 323 731 356
rect 601 322 731 323
rect 765 322 785 356
rect 601 297 785 322
rect 815 356 871 381
rect 815 322 826 356
rect 860 322 871 356
rect 815 297 871 322
rect 901 356 957 381
rect 901 322 912 356
rect 946 322 957 356
rect 901 297 957 322
rect 987 297 1056 381
rect 1086 477 1143 497
rect 1086 443 1097 477
rect 1131 443 1143 477
rect 1086 409 1143 443
rect 1086 375 1097 409
rect 1131 375 1143 409
rect 1086 341 1143 375
rect 1086 307 1097 341
rect 1131 307 1143 341
rect 1086 297 1143 307
rect 1197 477 1254 497
rect 1197 443 1209 477
rect 1243 443 1254 477
rect 1197 409 1254 443
rect 1197 375 1209 409
rect 1243 375 1254 409
rect 1197 341 1254 375
rect 1197 307 1209 341
rect 1243 307 1254 341
rect 1197 297 1254 307
rect 1284 451 1349 497
rect 1284 417 1295 451
rect 1329 417 1349 451
rect 1284 383 1349 417
rect 1284 349 1295 383
rect 1329 349 1349 383
rect 1284 297 1349 349
rect 1379 477 1436 497
rect 1379 443 1390 477
rect 1424 443 1436 477
rect 1379 409 1436 443
rect 1379 375 1390 409
rect 1424 375 1436 409
rect 1379 341 1436 375
rect 1490 451 1547 497
rect 1490 417 1502 451
rect 1536 417 1547 451
rect 1490 350 1547 417
rect 1577 462 1633 497
rect 1577 428 1588 462
rect 1622 428 1633 462
rect 1577 350 1633 428
rect 1663 451 1720 497
rect 1663 417 1674 451
rect 1708 417 1720 451
rect 1663 350 1720 417
rect 1379 307 1390 341
rect 1424 307 1436 341
rect 1379 297 1436 307
<< ndiffc >>
rect 39 63 73 97
rect 125 72 159 106
rect 306 69 340 103
rect 392 69 426 103
rect 485 55 519 89
rect 612 72 646 106
rect 740 72 774 106
rect 912 72 946 106
rect 1005 63 1039 97
rect 1097 135 1131 169
rect 1097 63 1131 97
rect 1209 72 1243 106
rect 1295 63 1329 97
rect 1390 135 1424 169
rect 1390 63 1424 97
rect 1502 63 1536 97
rect 1588 72 1622 106
<< pdiffc >>
rect 39 417 73 451
rect 39 349 73 383
rect 507 451 541 485
rect 125 315 159 349
rect 220 331 254 365
rect 349 331 383 365
rect 507 383 541 417
rect 612 391 646 425
rect 1012 433 1046 467
rect 612 323 646 357
rect 731 322 765 356
rect 826 322 860 356
rect 912 322 946 356
rect 1097 443 1131 477
rect 1097 375 1131 409
rect 1097 307 1131 341
rect 1209 443 1243 477
rect 1209 375 1243 409
rect 1209 307 1243 341
rect 1295 417 1329 451
rect 1295 349 1329 383
rect 1390 443 1424 477
rect 1390 375 1424 409
rect 1502 417 1536 451
rect 1588 428 1622 462
rect 1674 417 1708 451
rect 1390 307 1424 341
<< poly >>
rect 84 497 114 523
rect 571 497 601 523
rect 1056 497 1086 523
rect 1254 497 1284 523
rect 1349 497 1379 523
rect 1547 497 1577 523
rect 1633 497 1663 523
rect 253 471 307 487
rect 253 437 263 471
rect 297 437 307 471
rect 253 421 307 437
rect 179 390 209 416
rect 265 390 295 421
rect 394 390 424 416
rect 84 263 114 297
rect 179 263 209 306
rect 29 247 114 263
rect 29 213 39 247
rect 73 213 114 247
rect 29 197 114 213
rect 167 247 221 263
rect 167 213 177 247
rect 211 213 221 247
rect 167 197 221 213
rect 84 175 114 197
rect 265 131 295 306
rect 394 291 424 306
rect 773 462 827 478
rect 773 428 783 462
rect 817 428 827 462
rect 773 412 827 428
rect 785 381 815 412
rect 871 381 901 407
rect 957 381 987 407
rect 1547 324 1577 350
rect 1633 324 1663 350
rect 394 263 467 291
rect 571 263 601 297
rect 394 261 529 263
rect 437 247 529 261
rect 339 203 393 219
rect 339 169 349 203
rect 383 169 393 203
rect 339 153 393 169
rect 437 213 485 247
rect 519 213 529 247
rect 437 197 529 213
rect 571 247 647 263
rect 571 213 603 247
rect 637 213 647 247
rect 571 197 647 213
rect 689 247 743 263
rect 689 213 699 247
rect 733 213 743 247
rect 689 197 743 213
rect 351 131 381 153
rect 437 131 467 197
rect 571 175 601 197
rect 689 131 719 197
rect 785 131 815 297
rect 871 263 901 297
rect 859 247 913 263
rect 859 213 869 247
rect 903 213 913 247
rect 859 197 913 213
rect 957 227 987 297
rect 1056 227 1086 297
rect 1254 265 1284 297
rect 1349 265 1379 297
rect 1155 247 1209 263
rect 1155 227 1165 247
rect 957 213 1165 227
rect 1199 213 1209 247
rect 957 197 1209 213
rect 1254 249 1379 265
rect 1254 215 1299 249
rect 1333 215 1379 249
rect 1254 199 1379 215
rect 957 131 987 197
rect 1056 177 1086 197
rect 1254 175 1284 199
rect 1349 177 1379 199
rect 1547 294 1663 324
rect 1547 131 1577 294
rect 1633 263 1663 294
rect 1633 247 1700 263
rect 1633 213 1656 247
rect 1690 213 1700 247
rect 1633 197 1700 213
rect 84 21 114 47
rect 265 21 295 47
rect 351 21 381 47
rect 437 21 467 47
rect 571 21 601 47
rect 689 21 719 47
rect 785 21 815 47
rect 957 21 987 47
rect 1056 21 1086 47
rect 1254 21 1284 47
rect 1349 21 1379 47
rect 1547 21 1577 47
<< polycont >>
rect 263 437 297 471
rect 39 213 73 247
rect 177 213 211 247
rect 783 428 817 462
rect 349 169 383 203
rect 485 213 519 247
rect 603 213 637 247
rect 699 213 733 247
rect 869 213 903 247
rect 1165 213 1199 247
rect 1299 215 1333 249
rect 1656 213 1690 247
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
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1748 561
rect 39 451 73 527
rect 507 485 541 527
rect 247 428 263 471
rect 297 428 313 471
rect 1012 467 1046 527
rect 39 383 73 417
rect 507 417 541 451
rect 220 365 254 381
rect 349 365 383 381
rect 507 367 541 383
rect 612 425 646 441
rect 767 428 783 462
rect 817 428 833 462
rect 1012 417 1046 433
rect 1097 477 1131 493
rect 39 333 73 349
rect 109 315 125 349
rect 159 315 175 349
rect 254 331 315 365
rect 220 324 315 331
rect 220 315 281 324
rect 29 247 73 263
rect 29 213 39 247
rect 29 153 73 213
rect 109 122 143 315
rect 383 331 451 365
rect 612 357 646 391
rect 1097 409 1131 443
rect 349 315 383 331
rect 177 247 211 263
rect 177 197 211 213
rect 39 97 73 113
rect 39 17 73 63
rect 109 106 159 122
rect 109 72 125 106
rect 109 56 159 72
rect 281 119 315 290
rect 349 203 383 219
rect 349 153 383 169
rect 417 119 451 331
rect 519 323 612 331
rect 731 356 765 372
rect 912 356 946 372
rect 646 323 731 331
rect 519 322 731 323
rect 519 297 765 322
rect 801 324 826 356
rect 860 322 876 356
rect 946 322 971 356
rect 519 263 553 297
rect 912 306 971 322
rect 485 247 553 263
rect 699 247 733 263
rect 519 213 553 247
rect 587 213 603 247
rect 637 213 653 247
rect 485 197 553 213
rect 699 197 733 213
rect 519 173 553 197
rect 519 139 646 173
rect 281 103 340 119
rect 281 69 306 103
rect 281 56 340 69
rect 306 53 340 56
rect 392 103 451 119
rect 612 106 646 139
rect 801 106 835 290
rect 869 247 903 263
rect 869 197 903 213
rect 937 122 971 306
rect 1097 341 1131 375
rect 1097 255 1131 307
rect 1209 477 1243 493
rect 1209 409 1243 443
rect 1209 341 1243 375
rect 1295 451 1329 527
rect 1295 383 1329 417
rect 1295 333 1329 349
rect 1390 477 1424 493
rect 1390 409 1424 443
rect 1502 451 1536 527
rect 1502 401 1536 417
rect 1588 462 1622 478
rect 1390 341 1424 375
rect 1209 263 1243 307
rect 1424 307 1443 323
rect 1035 169 1131 255
rect 1165 247 1243 263
rect 1199 213 1243 247
rect 1165 197 1243 213
rect 1299 249 1333 266
rect 1299 198 1333 215
rect 1390 221 1443 307
rect 1035 153 1097 169
rect 426 69 451 103
rect 485 89 519 105
rect 392 53 426 69
rect 724 72 740 106
rect 774 72 835 106
rect 912 106 971 122
rect 946 72 971 106
rect 1005 97 1039 113
rect 1097 97 1131 135
rect 1209 106 1243 197
rect 1390 169 1424 221
rect 612 56 646 72
rect 912 56 946 72
rect 1081 63 1097 97
rect 1131 63 1147 97
rect 485 17 519 55
rect 1005 17 1039 63
rect 1209 56 1243 72
rect 1295 97 1329 113
rect 1390 97 1424 135
rect 1502 97 1536 113
rect 1374 63 1390 97
rect 1424 63 1440 97
rect 1295 17 1329 63
rect 1502 17 1536 63
rect 1588 106 1622 428
rect 1674 451 1708 527
rect 1674 401 1708 417
rect 1685 263 1719 323
rect 1656 247 1719 263
rect 1690 213 1719 247
rect 1656 197 1719 213
rect 1685 119 1719 197
rect 1588 56 1622 72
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1748 17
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
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 263 437 297 462
rect 263 428 297 437
rect 783 428 817 462
rect 281 290 315 324
rect 177 213 211 247
rect 349 169 383 203
rect 801 322 826 324
rect 826 322 835 324
rect 801 290 835 322
rect 603 213 637 247
rect 699 213 733 247
rect 869 213 903 247
rect 1588 428 1622 462
rect 1299 215 1333 249
rect 1685 85 1719 119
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
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
<< metal1 >>
rect 0 561 1748 592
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
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1748 561
rect 0 496 1748 527
rect 251 462 1634 468
rect 251 428 263 462
rect 297 428 783 462
rect 817 428 1588 462
rect 1622 428 1634 462
rect 251 422 1634 428
rect 269 324 327 330
rect 269 290 281 324
rect 315 321 327 324
rect 789 324 847 330
rect 315 293 634 321
rect 315 290 327 293
rect 269 284 327 290
rect 606 259 634 293
rect 789 290 801 324
rect 835 321 847 324
rect 835 293 1330 321
rect 835 290 847 293
rect 789 284 847 290
rect 165 247 223 253
rect 165 213 177 247
rect 211 213 223 247
rect 165 200 223 213
rect 597 247 643 259
rect 597 213 603 247
rect 637 213 643 247
rect 337 203 395 209
rect 337 200 349 203
rect 165 172 349 200
rect 337 169 349 172
rect 383 169 395 203
rect 597 201 643 213
rect 693 247 739 259
rect 1302 255 1330 293
rect 693 213 699 247
rect 733 244 739 247
rect 857 247 915 253
rect 857 244 869 247
rect 733 216 869 244
rect 733 213 739 216
rect 693 201 739 213
rect 857 213 869 216
rect 903 213 915 247
rect 857 207 915 213
rect 1287 249 1345 255
rect 1287 215 1299 249
rect 1333 215 1345 249
rect 1287 209 1345 215
rect 337 163 395 169
rect 352 116 380 163
rect 702 116 730 201
rect 352 88 730 116
rect 872 116 900 207
rect 1673 119 1731 125
rect 1673 116 1685 119
rect 872 88 1685 116
rect 1673 85 1685 88
rect 1719 85 1731 119
rect 1673 79 1731 85
rect 0 17 1748 48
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1748 17
rect 0 -48 1748 -17
<< labels >>
rlabel locali 1685 85 1719 323 0 CLK
port 1 nsew signal input
rlabel locali 29 153 73 263 0 D
port 2 nsew signal input
rlabel locali 1035 153 1131 255 0 Q
port 7 nsew signal output
rlabel locali 1390 221 1443 323 0 QN
port 8 nsew signal output
rlabel metal1 29 -17 63 17 0 VGND
port 3 nsew ground bidirectional abutment
rlabel pwell 29 -17 63 17 0 VNB
port 4 nsew ground bidirectional
rlabel nwell 29 527 63 561 0 VPB
port 5 nsew power bidirectional
rlabel metal1 29 527 63 561 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y R90
string MASKHINTS_NPC 0 195 1748 269 0 193 93 269 157 193 231 269 465 193 753 269 849 193 923 269 1145 193 1219 269 1636 193 1748 269 243 417 317 491 329 149 403 223 763 408 837 482
string FIXED_BBOX 0 0 1748 544
string MASKHINTS_NSDM 0 -38 1748 203
string MASKHINTS_PSDM 0 271 1748 582
string MASKHINTS_HVTP 0 250 1748 544
<< end >>
