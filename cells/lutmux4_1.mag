magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2062 582
<< pwell >>
rect 29 -17 63 0
rect 0 0 2024 261
<< scnmos >>
rect 123 47 153 131
rect 215 47 245 131
rect 491 47 521 131
rect 583 47 613 131
rect 951 47 981 131
rect 1043 47 1073 131
rect 1319 47 1349 131
rect 1411 47 1441 131
rect 1779 47 1809 131
rect 1871 47 1901 131
<< scpmoshvt >>
rect 215 413 245 497
rect 307 413 337 497
rect 583 413 613 497
rect 675 413 705 497
rect 951 413 981 497
rect 1043 413 1073 497
rect 1411 413 1441 497
rect 1503 413 1533 497
rect 1779 413 1809 497
rect 1871 413 1901 497
<< ndiff >>
rect 63 47 123 69
rect 153 47 215 69
rect 245 47 305 69
rect 431 47 491 69
rect 521 47 583 69
rect 613 47 673 69
rect 891 47 951 69
rect 981 47 1043 69
rect 1073 47 1133 69
rect 1259 47 1319 69
rect 1349 47 1411 69
rect 1441 47 1501 69
rect 1719 47 1779 69
rect 1809 47 1871 69
rect 1901 47 1961 69
rect 63 69 75 103
rect 109 69 123 103
rect 153 69 167 103
rect 201 69 215 103
rect 245 69 259 103
rect 293 69 305 103
rect 431 69 443 103
rect 477 69 491 103
rect 521 69 535 103
rect 569 69 583 103
rect 613 69 627 103
rect 661 69 673 103
rect 891 69 903 103
rect 937 69 951 103
rect 981 69 995 103
rect 1029 69 1043 103
rect 1073 69 1087 103
rect 1121 69 1133 103
rect 1259 69 1271 103
rect 1305 69 1319 103
rect 1349 69 1363 103
rect 1397 69 1411 103
rect 1441 69 1455 103
rect 1489 69 1501 103
rect 1719 69 1731 103
rect 1765 69 1779 103
rect 1809 69 1823 103
rect 1857 69 1871 103
rect 1901 69 1915 103
rect 1949 69 1961 103
rect 63 103 123 131
rect 153 103 215 131
rect 245 103 305 131
rect 431 103 491 131
rect 521 103 583 131
rect 613 103 673 131
rect 891 103 951 131
rect 981 103 1043 131
rect 1073 103 1133 131
rect 1259 103 1319 131
rect 1349 103 1411 131
rect 1441 103 1501 131
rect 1719 103 1779 131
rect 1809 103 1871 131
rect 1901 103 1961 131
<< pdiff >>
rect 155 413 215 441
rect 245 413 307 441
rect 337 413 397 441
rect 523 413 583 441
rect 613 413 675 441
rect 705 413 765 441
rect 891 413 951 441
rect 981 413 1043 441
rect 1073 413 1133 441
rect 1351 413 1411 441
rect 1441 413 1503 441
rect 1533 413 1593 441
rect 1719 413 1779 441
rect 1809 413 1871 441
rect 1901 413 1961 441
rect 155 441 167 475
rect 201 441 215 475
rect 245 441 259 475
rect 293 441 307 475
rect 337 441 351 475
rect 385 441 397 475
rect 523 441 535 475
rect 569 441 583 475
rect 613 441 627 475
rect 661 441 675 475
rect 705 441 719 475
rect 753 441 765 475
rect 891 441 903 475
rect 937 441 951 475
rect 981 441 995 475
rect 1029 441 1043 475
rect 1073 441 1087 475
rect 1121 441 1133 475
rect 1351 441 1363 475
rect 1397 441 1411 475
rect 1441 441 1455 475
rect 1489 441 1503 475
rect 1533 441 1547 475
rect 1581 441 1593 475
rect 1719 441 1731 475
rect 1765 441 1779 475
rect 1809 441 1823 475
rect 1857 441 1871 475
rect 1901 441 1915 475
rect 1949 441 1961 475
rect 155 475 215 497
rect 245 475 307 497
rect 337 475 397 497
rect 523 475 583 497
rect 613 475 675 497
rect 705 475 765 497
rect 891 475 951 497
rect 981 475 1043 497
rect 1073 475 1133 497
rect 1351 475 1411 497
rect 1441 475 1503 497
rect 1533 475 1593 497
rect 1719 475 1779 497
rect 1809 475 1871 497
rect 1901 475 1961 497
<< ndiffc >>
rect 75 69 109 103
rect 167 69 201 103
rect 259 69 293 103
rect 443 69 477 103
rect 535 69 569 103
rect 627 69 661 103
rect 903 69 937 103
rect 995 69 1029 103
rect 1087 69 1121 103
rect 1271 69 1305 103
rect 1363 69 1397 103
rect 1455 69 1489 103
rect 1731 69 1765 103
rect 1823 69 1857 103
rect 1915 69 1949 103
<< pdiffc >>
rect 167 441 201 475
rect 259 441 293 475
rect 351 441 385 475
rect 535 441 569 475
rect 627 441 661 475
rect 719 441 753 475
rect 903 441 937 475
rect 995 441 1029 475
rect 1087 441 1121 475
rect 1363 441 1397 475
rect 1455 441 1489 475
rect 1547 441 1581 475
rect 1731 441 1765 475
rect 1823 441 1857 475
rect 1915 441 1949 475
<< poly >>
rect 123 21 153 47
rect 215 21 245 47
rect 491 21 521 47
rect 583 21 613 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 1319 21 1349 47
rect 1411 21 1441 47
rect 1779 21 1809 47
rect 1871 21 1901 47
rect 123 131 153 177
rect 215 131 245 279
rect 491 131 521 223
rect 583 131 613 279
rect 951 131 981 291
rect 1043 131 1073 291
rect 1319 131 1349 189
rect 1411 131 1441 291
rect 1779 131 1809 291
rect 1871 131 1901 211
rect 105 177 171 187
rect 749 177 815 187
rect 1209 177 1275 187
rect 105 187 121 221
rect 155 187 171 221
rect 749 187 765 189
rect 799 187 815 221
rect 1209 187 1225 221
rect 1259 187 1275 189
rect 675 189 765 219
rect 1259 189 1349 219
rect 381 211 447 221
rect 1485 211 1551 221
rect 1853 211 1919 221
rect 675 219 705 413
rect 749 219 765 221
rect 1259 219 1275 221
rect 105 221 171 231
rect 381 221 397 223
rect 431 221 447 223
rect 749 221 815 231
rect 1209 221 1275 231
rect 1485 221 1501 255
rect 1535 221 1551 255
rect 1853 221 1869 255
rect 1903 221 1919 255
rect 307 223 397 253
rect 431 223 521 253
rect 307 253 337 413
rect 381 253 397 255
rect 431 253 447 255
rect 381 255 447 265
rect 1485 255 1551 265
rect 1853 255 1919 265
rect 1503 265 1533 413
rect 1871 265 1901 413
rect 197 279 263 289
rect 565 279 631 289
rect 841 279 907 289
rect 1117 279 1183 289
rect 1301 279 1367 289
rect 1669 279 1735 289
rect 197 289 213 323
rect 247 289 263 323
rect 565 289 581 323
rect 615 289 631 323
rect 841 289 857 323
rect 891 289 907 291
rect 1117 289 1133 291
rect 1167 289 1183 323
rect 1301 289 1317 323
rect 1351 289 1367 291
rect 1669 289 1685 323
rect 1719 289 1735 291
rect 891 291 981 321
rect 1043 291 1133 321
rect 1351 291 1441 321
rect 1719 291 1809 321
rect 891 321 907 323
rect 951 321 981 413
rect 1043 321 1073 413
rect 1117 321 1133 323
rect 1351 321 1367 323
rect 1411 321 1441 413
rect 1719 321 1735 323
rect 1779 321 1809 413
rect 197 323 263 333
rect 565 323 631 333
rect 841 323 907 333
rect 1117 323 1183 333
rect 1301 323 1367 333
rect 1669 323 1735 333
rect 215 333 245 413
rect 583 333 613 413
rect 215 497 245 523
rect 307 497 337 523
rect 583 497 613 523
rect 675 497 705 523
rect 951 497 981 523
rect 1043 497 1073 523
rect 1411 497 1441 523
rect 1503 497 1533 523
rect 1779 497 1809 523
rect 1871 497 1901 523
<< polycont >>
rect 121 187 155 221
rect 765 187 799 221
rect 1225 187 1259 221
rect 397 221 431 255
rect 1501 221 1535 255
rect 1869 221 1903 255
rect 213 289 247 323
rect 581 289 615 323
rect 857 289 891 323
rect 1133 289 1167 323
rect 1317 289 1351 323
rect 1685 289 1719 323
<< locali >>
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
rect 1903 -17 1961 17
rect 1995 -17 2024 17
rect 995 17 1029 69
rect 1823 17 1857 69
rect 75 53 109 69
rect 167 53 201 69
rect 259 53 293 69
rect 443 53 477 69
rect 535 53 569 69
rect 627 53 661 69
rect 903 53 937 69
rect 1087 53 1121 69
rect 1271 53 1305 69
rect 1363 53 1397 69
rect 1455 53 1489 69
rect 1731 53 1765 69
rect 1915 53 1949 69
rect 259 103 293 153
rect 443 103 477 153
rect 535 103 569 153
rect 627 103 661 153
rect 903 103 937 153
rect 995 103 1029 119
rect 1087 103 1121 153
rect 1363 103 1397 153
rect 1731 103 1765 221
rect 1823 103 1857 119
rect 1915 103 1949 153
rect 259 153 351 187
rect 765 153 903 187
rect 1121 153 1259 187
rect 1363 153 1547 187
rect 1869 153 1915 187
rect 75 187 121 221
rect 155 187 201 221
rect 719 187 765 221
rect 799 187 845 221
rect 1179 187 1225 221
rect 1259 187 1305 221
rect 121 221 397 255
rect 431 221 799 255
rect 1225 221 1501 255
rect 1535 221 1551 255
rect 1765 221 1869 255
rect 1903 221 1919 255
rect 197 289 213 323
rect 247 289 581 323
rect 615 289 857 323
rect 891 289 907 323
rect 1117 289 1133 323
rect 1167 289 1317 323
rect 1351 289 1367 323
rect 1581 289 1685 323
rect 1719 289 1735 323
rect 1547 323 1581 357
rect 109 357 201 391
rect 351 357 443 391
rect 477 357 569 391
rect 673 357 811 391
rect 1351 357 1397 391
rect 1455 357 1581 391
rect 167 391 201 441
rect 535 391 569 441
rect 719 391 753 441
rect 903 391 937 441
rect 1087 391 1121 441
rect 1363 391 1397 441
rect 1455 391 1489 441
rect 995 425 1029 441
rect 1823 425 1857 441
rect 167 475 201 491
rect 259 475 293 491
rect 351 475 385 491
rect 535 475 569 491
rect 627 475 661 491
rect 719 475 753 491
rect 903 475 937 491
rect 995 475 1029 527
rect 1087 475 1121 491
rect 1363 475 1397 491
rect 1455 475 1489 491
rect 1547 475 1581 491
rect 1731 475 1765 491
rect 1823 475 1857 527
rect 1915 475 1949 491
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
rect 1903 527 1961 561
rect 1995 527 2024 561
<< viali >>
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
rect 1961 -17 1995 17
rect 75 85 109 119
rect 167 85 201 119
rect 1271 85 1305 119
rect 1455 85 1489 119
rect 351 153 385 187
rect 443 153 477 187
rect 535 153 569 187
rect 627 153 661 187
rect 903 153 937 187
rect 1087 153 1121 187
rect 1547 153 1581 187
rect 1915 153 1949 187
rect 1731 221 1765 255
rect 1547 289 1581 323
rect 75 357 109 391
rect 443 357 477 391
rect 811 357 845 391
rect 903 357 937 391
rect 1087 357 1121 391
rect 1317 357 1351 391
rect 259 425 293 459
rect 351 425 385 459
rect 627 425 661 459
rect 1547 425 1581 459
rect 1731 425 1765 459
rect 1915 425 1949 459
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
rect 1961 527 1995 561
<< metal1 >>
rect 0 -48 2024 -17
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
rect 1903 -17 1961 17
rect 1995 -17 2024 17
rect 0 17 2024 48
rect 63 79 121 85
rect 155 79 216 85
rect 1256 79 1320 85
rect 1443 79 1501 85
rect 63 85 75 119
rect 109 85 121 119
rect 155 85 167 119
rect 201 85 216 88
rect 1256 85 1271 88
rect 1305 85 1320 88
rect 1443 85 1455 119
rect 1489 85 1501 119
rect 201 88 1271 116
rect 1305 88 1348 119
rect 201 116 216 119
rect 262 116 290 419
rect 1256 116 1271 119
rect 63 119 121 125
rect 155 119 216 125
rect 1256 119 1348 125
rect 1443 119 1501 125
rect 78 125 106 351
rect 1320 125 1348 351
rect 1458 125 1486 428
rect 339 147 397 153
rect 431 147 489 153
rect 523 147 581 153
rect 615 147 673 153
rect 891 147 949 153
rect 1075 147 1133 153
rect 1535 147 1593 153
rect 1903 147 1961 153
rect 339 153 351 187
rect 385 153 397 187
rect 431 153 443 187
rect 477 153 489 187
rect 523 153 535 187
rect 569 153 581 187
rect 615 153 627 187
rect 661 153 673 187
rect 891 153 903 187
rect 937 153 949 187
rect 1075 153 1087 187
rect 1121 153 1133 187
rect 1535 153 1547 187
rect 1581 153 1593 187
rect 1903 153 1915 187
rect 1949 153 1961 187
rect 339 187 397 193
rect 431 187 489 193
rect 523 187 581 193
rect 615 187 673 193
rect 891 187 949 193
rect 1075 187 1133 193
rect 1535 187 1593 193
rect 1903 187 1961 193
rect 354 193 382 419
rect 446 193 474 351
rect 538 193 566 428
rect 630 193 658 224
rect 906 193 934 351
rect 1090 193 1118 351
rect 1550 193 1578 283
rect 1918 193 1946 419
rect 1719 215 1777 221
rect 1719 221 1731 255
rect 1765 221 1777 255
rect 630 224 842 252
rect 814 252 842 351
rect 1719 255 1777 261
rect 1734 261 1762 419
rect 1535 283 1593 289
rect 1535 289 1547 323
rect 1581 289 1593 323
rect 1535 323 1593 329
rect 63 351 121 357
rect 431 351 489 357
rect 799 351 857 357
rect 891 351 949 357
rect 1075 351 1133 357
rect 1305 351 1363 357
rect 63 357 75 391
rect 109 357 121 391
rect 431 357 443 391
rect 477 357 489 391
rect 799 357 811 391
rect 845 357 857 391
rect 891 357 903 391
rect 937 357 949 391
rect 1075 357 1087 391
rect 1121 357 1133 391
rect 1305 357 1317 391
rect 1351 357 1363 391
rect 63 391 121 397
rect 431 391 489 397
rect 799 391 857 397
rect 891 391 949 397
rect 1075 391 1133 397
rect 1305 391 1363 397
rect 78 397 106 428
rect 247 419 305 425
rect 339 419 397 425
rect 612 419 676 425
rect 1532 419 1593 425
rect 1719 419 1777 425
rect 1903 419 1961 425
rect 247 425 259 459
rect 293 425 305 459
rect 339 425 351 459
rect 385 425 397 459
rect 612 425 627 428
rect 661 425 676 428
rect 1532 425 1547 428
rect 1581 425 1593 459
rect 1719 425 1731 459
rect 1765 425 1777 459
rect 1903 425 1915 459
rect 1949 425 1961 459
rect 78 428 152 456
rect 538 428 627 456
rect 661 428 1547 456
rect 612 456 627 459
rect 661 456 676 459
rect 1532 456 1547 459
rect 247 459 305 465
rect 339 459 397 465
rect 612 459 676 465
rect 1532 459 1593 465
rect 1719 459 1777 465
rect 1903 459 1961 465
rect 0 496 2024 527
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
rect 1903 527 1961 561
rect 1995 527 2024 561
rect 0 561 2024 592
<< labels >>
flabel locali s 121 357 155 391 0 FreeSans 340 0 0 0 A0
port 1 nsew signal input
flabel locali s 305 153 339 187 0 FreeSans 340 0 0 0 A1
port 2 nsew signal input
flabel locali s 397 357 431 391 0 FreeSans 340 0 0 0 A2
port 3 nsew signal input
flabel locali s 673 357 707 391 0 FreeSans 340 0 0 0 A3
port 4 nsew signal input
flabel locali s 673 289 707 323 0 FreeSans 340 0 0 0 S0
port 5 nsew signal input
flabel locali s 1225 289 1259 323 0 FreeSans 340 0 0 0 S1
port 6 nsew signal input
flabel metal1 s 0 -48 2024 48 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 s 0 496 2024 592 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power bidirectional abutment
flabel locali s 1869 153 1903 187 0 FreeSans 340 0 0 0 X
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2024 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2024 203
string MASKHINTS_PSDM 0 388 2024 582
string MASKHINTS_HVTP 0 250 2024 544
string MASKHINTS_NPC 0 167 2024 343
string MASKHINTS_STDCELL 0 0 2024 544
string generator omtix place
<< end >>
