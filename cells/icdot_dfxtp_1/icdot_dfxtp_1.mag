magic
# Painted by cells/icdot_dfxtp_1/layout.tcl through tcl/icdot/paint.tcl. Do not edit.
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 1842 3192 1852
rect -1298 -999 3230 1842
rect -1260 -1308 3192 -999
<< nwell >>
rect -38 261 1970 582
<< pwell >>
rect 0 0 1932 261
rect 29 -17 63 0
<< scnmos >>
rect 170 47 200 175
rect 351 47 381 131
rect 437 47 467 131
rect 523 47 553 131
rect 676 47 706 175
rect 797 47 827 131
rect 883 47 913 131
rect 1055 47 1085 131
rect 1154 47 1184 177
rect 1438 47 1468 175
rect 1533 47 1563 177
rect 1731 47 1761 131
<< scpmoshvt >>
rect 84 297 114 423
rect 170 297 200 423
rect 265 306 295 390
rect 351 306 381 390
rect 480 306 510 390
rect 590 371 620 497
rect 676 371 706 497
rect 883 297 913 381
rect 969 297 999 381
rect 1055 297 1085 381
rect 1154 297 1184 497
rect 1352 371 1382 497
rect 1438 371 1468 497
rect 1533 297 1563 497
rect 1731 350 1761 497
rect 1817 350 1847 497
<< ndiff >>
rect 113 97 170 175
rect 113 63 125 97
rect 159 63 170 97
rect 113 47 170 63
rect 200 131 250 175
rect 626 131 676 175
rect 200 106 351 131
rect 200 72 211 106
rect 245 72 351 106
rect 200 47 351 72
rect 381 103 437 131
rect 381 69 392 103
rect 426 69 437 103
rect 381 47 437 69
rect 467 103 523 131
rect 467 69 478 103
rect 512 69 523 103
rect 467 47 523 69
rect 553 89 676 131
rect 553 55 571 89
rect 605 55 676 89
rect 553 47 676 55
rect 706 131 756 175
rect 1104 131 1154 177
rect 706 106 797 131
rect 706 72 717 106
rect 751 72 797 106
rect 706 47 797 72
rect 827 106 883 131
rect 827 72 838 106
rect 872 72 883 106
rect 827 47 883 72
rect 913 106 1055 131
rect 913 72 1010 106
rect 1044 72 1055 106
rect 913 47 1055 72
rect 1085 97 1154 131
rect 1085 63 1103 97
rect 1137 63 1154 97
rect 1085 47 1154 63
rect 1184 169 1241 177
rect 1483 175 1533 177
rect 1184 135 1195 169
rect 1229 135 1241 169
rect 1184 97 1241 135
rect 1184 63 1195 97
rect 1229 63 1241 97
rect 1184 47 1241 63
rect 1381 106 1438 175
rect 1381 72 1393 106
rect 1427 72 1438 106
rect 1381 47 1438 72
rect 1468 97 1533 175
rect 1468 63 1479 97
rect 1513 63 1533 97
rect 1468 47 1533 63
rect 1563 169 1620 177
rect 1563 135 1574 169
rect 1608 135 1620 169
rect 1563 97 1620 135
rect 1563 63 1574 97
rect 1608 63 1620 97
rect 1563 47 1620 63
rect 1674 97 1731 131
rect 1674 63 1686 97
rect 1720 63 1731 97
rect 1674 47 1731 63
rect 1761 106 1818 131
rect 1761 72 1772 106
rect 1806 72 1818 106
rect 1761 47 1818 72
<< pdiff >>
rect 27 377 84 423
rect 27 343 39 377
rect 73 343 84 377
rect 27 297 84 343
rect 114 411 170 423
rect 114 377 125 411
rect 159 377 170 411
rect 114 297 170 377
rect 200 390 250 423
rect 525 467 590 497
rect 525 433 533 467
rect 567 433 590 467
rect 525 390 590 433
rect 200 349 265 390
rect 200 315 211 349
rect 245 315 265 349
rect 200 306 265 315
rect 295 365 351 390
rect 295 331 306 365
rect 340 331 351 365
rect 295 306 351 331
rect 381 365 480 390
rect 381 331 435 365
rect 469 331 480 365
rect 381 306 480 331
rect 510 371 590 390
rect 620 451 676 497
rect 620 417 631 451
rect 665 417 676 451
rect 620 371 676 417
rect 706 451 763 497
rect 706 417 717 451
rect 751 417 763 451
rect 706 371 763 417
rect 1100 467 1154 497
rect 1100 433 1110 467
rect 1144 433 1154 467
rect 1100 381 1154 433
rect 510 306 560 371
rect 200 297 250 306
rect 817 356 883 381
rect 817 322 829 356
rect 863 322 883 356
rect 817 297 883 322
rect 913 356 969 381
rect 913 322 924 356
rect 958 322 969 356
rect 913 297 969 322
rect 999 356 1055 381
rect 999 322 1010 356
rect 1044 322 1055 356
rect 999 297 1055 322
rect 1085 297 1154 381
rect 1184 477 1241 497
rect 1184 443 1195 477
rect 1229 443 1241 477
rect 1184 409 1241 443
rect 1184 375 1195 409
rect 1229 375 1241 409
rect 1184 341 1241 375
rect 1295 451 1352 497
rect 1295 417 1307 451
rect 1341 417 1352 451
rect 1295 371 1352 417
rect 1382 451 1438 497
rect 1382 417 1393 451
rect 1427 417 1438 451
rect 1382 371 1438 417
rect 1468 451 1533 497
rect 1468 417 1479 451
rect 1513 417 1533 451
rect 1468 371 1533 417
rect 1184 307 1195 341
rect 1229 307 1241 341
rect 1184 297 1241 307
rect 1483 297 1533 371
rect 1563 477 1620 497
rect 1563 443 1574 477
rect 1608 443 1620 477
rect 1563 409 1620 443
rect 1563 375 1574 409
rect 1608 375 1620 409
rect 1563 341 1620 375
rect 1674 451 1731 497
rect 1674 417 1686 451
rect 1720 417 1731 451
rect 1674 350 1731 417
rect 1761 462 1817 497
rect 1761 428 1772 462
rect 1806 428 1817 462
rect 1761 350 1817 428
rect 1847 451 1904 497
rect 1847 417 1858 451
rect 1892 417 1904 451
rect 1847 350 1904 417
rect 1563 307 1574 341
rect 1608 307 1620 341
rect 1563 297 1620 307
<< ndiffc >>
rect 125 63 159 97
rect 211 72 245 106
rect 392 69 426 103
rect 478 69 512 103
rect 571 55 605 89
rect 717 72 751 106
rect 838 72 872 106
rect 1010 72 1044 106
rect 1103 63 1137 97
rect 1195 135 1229 169
rect 1195 63 1229 97
rect 1393 72 1427 106
rect 1479 63 1513 97
rect 1574 135 1608 169
rect 1574 63 1608 97
rect 1686 63 1720 97
rect 1772 72 1806 106
<< pdiffc >>
rect 39 343 73 377
rect 125 377 159 411
rect 533 433 567 467
rect 211 315 245 349
rect 306 331 340 365
rect 435 331 469 365
rect 631 417 665 451
rect 717 417 751 451
rect 1110 433 1144 467
rect 829 322 863 356
rect 924 322 958 356
rect 1010 322 1044 356
rect 1195 443 1229 477
rect 1195 375 1229 409
rect 1307 417 1341 451
rect 1393 417 1427 451
rect 1479 417 1513 451
rect 1195 307 1229 341
rect 1574 443 1608 477
rect 1574 375 1608 409
rect 1686 417 1720 451
rect 1772 428 1806 462
rect 1858 417 1892 451
rect 1574 307 1608 341
<< poly >>
rect 590 497 620 523
rect 676 497 706 523
rect 1154 497 1184 523
rect 1352 497 1382 523
rect 1438 497 1468 523
rect 1533 497 1563 523
rect 1731 497 1761 523
rect 1817 497 1847 523
rect 339 471 393 487
rect 84 423 114 449
rect 170 423 200 449
rect 339 437 349 471
rect 383 437 393 471
rect 339 421 393 437
rect 265 390 295 416
rect 351 390 381 421
rect 480 390 510 416
rect 871 462 925 478
rect 871 428 881 462
rect 915 428 925 462
rect 871 412 925 428
rect 883 381 913 412
rect 969 381 999 407
rect 1055 381 1085 407
rect 590 356 620 371
rect 676 356 706 371
rect 590 326 706 356
rect 84 263 114 297
rect 170 263 200 297
rect 265 263 295 306
rect 84 247 200 263
rect 84 213 121 247
rect 155 213 200 247
rect 84 197 200 213
rect 253 247 307 263
rect 253 213 263 247
rect 297 213 307 247
rect 253 197 307 213
rect 170 175 200 197
rect 351 131 381 306
rect 480 291 510 306
rect 480 263 553 291
rect 676 263 706 326
rect 1352 344 1382 371
rect 1438 344 1468 371
rect 1352 314 1468 344
rect 480 261 615 263
rect 523 247 615 261
rect 425 203 479 219
rect 425 169 435 203
rect 469 169 479 203
rect 425 153 479 169
rect 523 213 571 247
rect 605 213 615 247
rect 523 197 615 213
rect 676 247 743 263
rect 676 213 699 247
rect 733 213 743 247
rect 676 197 743 213
rect 785 247 839 263
rect 785 213 795 247
rect 829 213 839 247
rect 785 197 839 213
rect 437 131 467 153
rect 523 131 553 197
rect 676 175 706 197
rect 797 131 827 197
rect 883 131 913 297
rect 969 263 999 297
rect 957 247 1011 263
rect 957 213 967 247
rect 1001 213 1011 247
rect 957 197 1011 213
rect 1055 227 1085 297
rect 1154 227 1184 297
rect 1438 265 1468 314
rect 1731 324 1761 350
rect 1817 324 1847 350
rect 1533 265 1563 297
rect 1253 247 1307 263
rect 1253 227 1263 247
rect 1055 213 1263 227
rect 1297 213 1307 247
rect 1055 197 1307 213
rect 1438 249 1563 265
rect 1438 215 1483 249
rect 1517 215 1563 249
rect 1438 199 1563 215
rect 1055 131 1085 197
rect 1154 177 1184 197
rect 1438 175 1468 199
rect 1533 177 1563 199
rect 1731 294 1847 324
rect 1731 131 1761 294
rect 1817 263 1847 294
rect 1817 247 1884 263
rect 1817 213 1840 247
rect 1874 213 1884 247
rect 1817 197 1884 213
rect 170 21 200 47
rect 351 21 381 47
rect 437 21 467 47
rect 523 21 553 47
rect 676 21 706 47
rect 797 21 827 47
rect 883 21 913 47
rect 1055 21 1085 47
rect 1154 21 1184 47
rect 1438 21 1468 47
rect 1533 21 1563 47
rect 1731 21 1761 47
<< polycont >>
rect 349 437 383 471
rect 881 428 915 462
rect 121 213 155 247
rect 263 213 297 247
rect 435 169 469 203
rect 571 213 605 247
rect 699 213 733 247
rect 795 213 829 247
rect 967 213 1001 247
rect 1263 213 1297 247
rect 1483 215 1517 249
rect 1840 213 1874 247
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
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1932 561
rect 125 411 159 527
rect 333 428 349 471
rect 383 428 399 471
rect 533 467 567 527
rect 533 417 567 433
rect 631 451 665 467
rect 39 377 73 393
rect 109 377 125 411
rect 159 377 175 411
rect 306 365 340 381
rect 435 365 469 381
rect 39 331 73 343
rect 195 331 211 349
rect 39 315 211 331
rect 245 315 261 349
rect 340 331 401 365
rect 306 324 401 331
rect 306 315 367 324
rect 39 297 229 315
rect 121 247 155 263
rect 121 153 155 213
rect 195 122 229 297
rect 469 331 537 365
rect 435 315 469 331
rect 263 247 297 263
rect 263 197 297 213
rect 125 97 159 113
rect 125 17 159 63
rect 195 106 245 122
rect 195 72 211 106
rect 195 56 245 72
rect 367 119 401 290
rect 435 203 469 219
rect 435 153 469 169
rect 503 119 537 331
rect 631 356 665 417
rect 717 451 751 527
rect 1110 467 1144 527
rect 865 428 881 462
rect 915 428 931 462
rect 1110 417 1144 433
rect 1195 477 1229 493
rect 717 401 751 417
rect 1195 409 1229 443
rect 1307 451 1341 527
rect 1307 401 1341 417
rect 1393 451 1427 467
rect 829 356 863 372
rect 1010 356 1044 372
rect 631 322 829 356
rect 631 263 665 322
rect 829 306 863 322
rect 899 324 924 356
rect 958 322 974 356
rect 1044 322 1069 356
rect 1010 306 1069 322
rect 571 247 665 263
rect 605 213 665 247
rect 571 197 665 213
rect 699 247 733 263
rect 699 197 733 213
rect 795 247 829 263
rect 795 197 829 213
rect 631 161 665 197
rect 631 127 751 161
rect 367 103 426 119
rect 367 69 392 103
rect 367 56 426 69
rect 392 53 426 56
rect 478 103 537 119
rect 717 106 751 127
rect 899 106 933 290
rect 967 247 1001 263
rect 967 197 1001 213
rect 1035 122 1069 306
rect 1195 341 1229 375
rect 1195 255 1229 307
rect 1133 169 1229 255
rect 1263 247 1297 263
rect 1393 247 1427 417
rect 1479 451 1513 527
rect 1479 401 1513 417
rect 1574 477 1608 493
rect 1574 409 1608 443
rect 1686 451 1720 527
rect 1686 401 1720 417
rect 1772 462 1806 478
rect 1574 341 1608 375
rect 1608 307 1627 323
rect 1297 213 1427 247
rect 1263 197 1297 213
rect 1133 153 1195 169
rect 512 69 537 103
rect 571 89 605 105
rect 478 53 512 69
rect 822 72 838 106
rect 872 72 933 106
rect 1010 106 1069 122
rect 1044 72 1069 106
rect 1103 97 1137 113
rect 1195 97 1229 135
rect 1393 106 1427 213
rect 1483 249 1517 266
rect 1483 198 1517 215
rect 1574 221 1627 307
rect 1574 169 1608 221
rect 717 56 751 72
rect 1010 56 1044 72
rect 1179 63 1195 97
rect 1229 63 1245 97
rect 571 17 605 55
rect 1103 17 1137 63
rect 1393 56 1427 72
rect 1479 97 1513 113
rect 1574 97 1608 135
rect 1686 97 1720 113
rect 1558 63 1574 97
rect 1608 63 1624 97
rect 1479 17 1513 63
rect 1686 17 1720 63
rect 1772 106 1806 428
rect 1858 451 1892 527
rect 1858 401 1892 417
rect 1869 263 1903 323
rect 1840 247 1903 263
rect 1874 213 1903 247
rect 1840 197 1903 213
rect 1869 119 1903 197
rect 1772 56 1806 72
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
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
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
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 349 437 383 462
rect 349 428 383 437
rect 367 290 401 324
rect 263 213 297 247
rect 435 169 469 203
rect 881 428 915 462
rect 899 322 924 324
rect 924 322 933 324
rect 899 290 933 322
rect 699 213 733 247
rect 795 213 829 247
rect 967 213 1001 247
rect 1772 428 1806 462
rect 1483 215 1517 249
rect 1869 85 1903 119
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
rect 1777 -17 1811 17
rect 1869 -17 1903 17
<< metal1 >>
rect 0 561 1932 592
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
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1932 561
rect 0 496 1932 527
rect 337 462 1818 468
rect 337 428 349 462
rect 383 428 881 462
rect 915 428 1772 462
rect 1806 428 1818 462
rect 337 422 1818 428
rect 355 324 413 330
rect 355 290 367 324
rect 401 321 413 324
rect 887 324 945 330
rect 401 293 730 321
rect 401 290 413 293
rect 355 284 413 290
rect 702 253 730 293
rect 887 290 899 324
rect 933 321 945 324
rect 933 293 1514 321
rect 933 290 945 293
rect 887 284 945 290
rect 1486 255 1514 293
rect 251 247 309 253
rect 251 213 263 247
rect 297 213 309 247
rect 251 200 309 213
rect 687 247 745 253
rect 687 213 699 247
rect 733 213 745 247
rect 423 203 481 209
rect 687 207 745 213
rect 783 247 841 253
rect 783 213 795 247
rect 829 244 841 247
rect 955 247 1013 253
rect 955 244 967 247
rect 829 216 967 244
rect 829 213 841 216
rect 783 207 841 213
rect 955 213 967 216
rect 1001 213 1013 247
rect 955 207 1013 213
rect 1471 249 1529 255
rect 1471 215 1483 249
rect 1517 215 1529 249
rect 1471 209 1529 215
rect 423 200 435 203
rect 251 172 435 200
rect 423 169 435 172
rect 469 169 481 203
rect 423 163 481 169
rect 438 116 466 163
rect 798 116 826 207
rect 438 88 826 116
rect 970 116 998 207
rect 1857 119 1915 125
rect 1857 116 1869 119
rect 970 88 1869 116
rect 1857 85 1869 88
rect 1903 85 1915 119
rect 1857 79 1915 85
rect 0 17 1932 48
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
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1932 17
rect 0 -48 1932 -17
<< labels >>
rlabel locali 1869 85 1903 323 0 CLK
port 1 nsew signal input
rlabel locali 121 153 155 263 0 D
port 2 nsew signal input
rlabel locali 1133 153 1229 255 0 Q
port 7 nsew signal output
rlabel locali 1574 221 1627 323 0 QN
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
string MASKHINTS_NPC 0 195 1932 269 101 193 175 269 243 193 317 269 551 193 849 269 947 193 1021 269 1243 193 1317 269 1820 193 1932 269 329 417 403 491 415 149 489 223 861 408 935 482
string FIXED_BBOX 0 0 1932 544
string MASKHINTS_NSDM 0 -38 1932 203
string MASKHINTS_PSDM 0 271 1932 582
string MASKHINTS_HVTP 0 250 1932 544
<< end >>
