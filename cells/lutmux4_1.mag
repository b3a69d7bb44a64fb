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
rect 123 131 153 313
rect 215 131 245 211
rect 491 131 521 291
rect 583 131 613 211
rect 951 131 981 189
rect 1043 131 1073 211
rect 1319 131 1349 291
rect 1411 131 1441 211
rect 1779 131 1809 211
rect 1871 131 1901 313
rect 841 177 907 187
rect 841 187 857 221
rect 891 187 907 189
rect 891 189 981 219
rect 197 211 263 221
rect 565 211 631 221
rect 1025 211 1091 221
rect 1393 211 1459 221
rect 1761 211 1827 221
rect 891 219 907 221
rect 951 219 981 413
rect 197 221 213 255
rect 247 221 263 255
rect 565 221 581 255
rect 615 221 631 255
rect 841 221 907 231
rect 1025 221 1041 255
rect 1075 221 1091 255
rect 1393 221 1409 255
rect 1443 221 1459 255
rect 1761 221 1777 255
rect 1811 221 1827 255
rect 197 255 263 265
rect 565 255 631 265
rect 1025 255 1091 265
rect 1393 255 1459 265
rect 1761 255 1827 265
rect 215 265 245 413
rect 583 265 613 413
rect 1043 265 1073 413
rect 1411 265 1441 413
rect 1779 265 1809 413
rect 381 279 447 289
rect 749 279 815 289
rect 1209 279 1275 289
rect 1577 279 1643 289
rect 381 289 397 291
rect 431 289 447 291
rect 749 289 765 291
rect 799 289 815 323
rect 1209 289 1225 323
rect 1259 289 1275 291
rect 1577 289 1593 291
rect 1627 289 1643 323
rect 307 291 397 321
rect 431 291 521 321
rect 675 291 765 321
rect 1259 291 1349 321
rect 1503 291 1593 321
rect 105 313 171 323
rect 1853 313 1919 323
rect 307 321 337 413
rect 381 321 397 323
rect 431 321 447 323
rect 675 321 705 413
rect 749 321 765 323
rect 1259 321 1275 323
rect 1503 321 1533 413
rect 1577 321 1593 323
rect 105 323 121 357
rect 155 323 171 357
rect 381 323 447 333
rect 749 323 815 333
rect 1209 323 1275 333
rect 1577 323 1643 333
rect 1853 323 1869 357
rect 1903 323 1919 357
rect 105 357 171 367
rect 1853 357 1919 367
rect 1871 367 1901 413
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
rect 857 187 891 221
rect 213 221 247 255
rect 581 221 615 255
rect 1041 221 1075 255
rect 1409 221 1443 255
rect 1777 221 1811 255
rect 397 289 431 323
rect 765 289 799 323
rect 1225 289 1259 323
rect 1593 289 1627 323
rect 121 323 155 357
rect 1869 323 1903 357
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
rect 995 103 1029 119
rect 1271 103 1305 153
rect 1363 103 1397 153
rect 1823 103 1857 119
rect 1915 103 1949 153
rect 75 119 109 153
rect 75 153 155 187
rect 259 153 351 187
rect 661 153 707 187
rect 857 153 995 187
rect 1133 153 1179 187
rect 1213 153 1305 187
rect 1363 153 1673 187
rect 1869 153 1949 187
rect 811 187 857 221
rect 891 187 937 221
rect 1639 187 1673 221
rect 1915 187 1949 221
rect 167 221 213 255
rect 247 221 581 255
rect 615 221 937 255
rect 1025 221 1041 255
rect 1075 221 1409 255
rect 1443 221 1459 255
rect 1639 221 1685 255
rect 1719 221 1777 255
rect 1811 221 1827 255
rect 121 289 397 323
rect 431 289 765 323
rect 799 289 903 323
rect 1121 289 1225 323
rect 1259 289 1593 323
rect 1627 289 1643 323
rect 1857 289 1903 323
rect 75 323 121 357
rect 155 323 201 357
rect 903 323 937 441
rect 995 323 1029 391
rect 1087 323 1121 441
rect 1823 323 1869 357
rect 1903 323 1949 357
rect 305 357 351 391
rect 477 357 569 391
rect 1213 357 1397 391
rect 1455 357 1547 391
rect 1731 357 1903 391
rect 351 391 385 441
rect 535 391 569 441
rect 719 391 753 441
rect 1363 391 1397 441
rect 1547 391 1581 441
rect 1731 391 1765 441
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
rect 903 85 937 119
rect 1087 85 1121 119
rect 1455 85 1489 119
rect 1731 85 1765 119
rect 351 153 385 187
rect 443 153 477 187
rect 535 153 569 187
rect 627 153 661 187
rect 995 153 1029 187
rect 1179 153 1213 187
rect 1685 221 1719 255
rect 1915 221 1949 255
rect 903 289 937 323
rect 995 289 1029 323
rect 1087 289 1121 323
rect 1823 289 1857 323
rect 351 357 385 391
rect 443 357 477 391
rect 719 357 753 391
rect 1179 357 1213 391
rect 1547 357 1581 391
rect 167 425 201 459
rect 259 425 293 459
rect 627 425 661 459
rect 1455 425 1489 459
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
rect 891 79 952 85
rect 1075 79 1133 85
rect 1443 79 1501 85
rect 1719 79 1780 85
rect 63 85 75 119
rect 109 85 121 119
rect 155 85 167 119
rect 201 85 216 88
rect 891 85 903 119
rect 937 85 952 88
rect 1075 85 1087 119
rect 1121 85 1133 119
rect 1443 85 1455 119
rect 1489 85 1501 119
rect 1719 85 1731 119
rect 1765 85 1780 88
rect 201 88 842 116
rect 937 88 1026 116
rect 1765 88 1854 116
rect 201 116 216 119
rect 262 116 290 419
rect 814 116 842 360
rect 937 116 952 119
rect 1765 116 1780 119
rect 1826 116 1854 283
rect 63 119 121 125
rect 155 119 216 125
rect 891 119 952 125
rect 1075 119 1133 125
rect 1443 119 1501 125
rect 1719 119 1780 125
rect 78 125 106 428
rect 906 125 934 283
rect 1090 125 1118 283
rect 1458 125 1486 156
rect 339 147 397 153
rect 431 147 489 153
rect 523 147 581 153
rect 615 147 673 153
rect 983 147 1041 153
rect 1167 147 1225 153
rect 339 153 351 187
rect 385 153 397 187
rect 431 153 443 187
rect 477 153 489 187
rect 523 153 535 187
rect 569 153 581 187
rect 615 153 627 187
rect 661 153 673 187
rect 983 153 995 187
rect 1029 153 1041 187
rect 1167 153 1179 187
rect 1213 153 1225 187
rect 1274 156 1762 184
rect 1274 184 1302 428
rect 1550 184 1578 351
rect 339 187 397 193
rect 431 187 489 193
rect 523 187 581 193
rect 615 187 673 193
rect 983 187 1041 193
rect 1167 187 1225 193
rect 354 193 382 351
rect 446 193 474 351
rect 538 193 566 428
rect 630 193 658 360
rect 998 193 1026 283
rect 1182 193 1210 351
rect 1673 215 1731 221
rect 1903 215 1961 221
rect 1673 221 1685 255
rect 1719 221 1731 255
rect 1903 221 1915 255
rect 1949 221 1961 255
rect 1673 255 1731 261
rect 1903 255 1961 261
rect 1688 261 1716 428
rect 1918 261 1946 419
rect 891 283 949 289
rect 983 283 1041 289
rect 1075 283 1133 289
rect 1811 283 1869 289
rect 891 289 903 323
rect 937 289 949 323
rect 983 289 995 323
rect 1029 289 1041 323
rect 1075 289 1087 323
rect 1121 289 1133 323
rect 1811 289 1823 323
rect 1857 289 1869 323
rect 891 323 949 329
rect 983 323 1041 329
rect 1075 323 1133 329
rect 1811 323 1869 329
rect 339 351 397 357
rect 431 351 489 357
rect 704 351 765 357
rect 1164 351 1225 357
rect 1535 351 1593 357
rect 339 357 351 391
rect 385 357 397 391
rect 431 357 443 391
rect 477 357 489 391
rect 704 357 719 360
rect 753 357 765 391
rect 1164 357 1179 360
rect 1213 357 1225 391
rect 1535 357 1547 391
rect 1581 357 1593 391
rect 630 360 719 388
rect 814 360 1179 388
rect 704 388 719 391
rect 1164 388 1179 391
rect 339 391 397 397
rect 431 391 489 397
rect 704 391 765 397
rect 1164 391 1225 397
rect 1535 391 1593 397
rect 152 419 213 425
rect 247 419 305 425
rect 612 419 676 425
rect 1440 419 1504 425
rect 1900 419 1961 425
rect 152 425 167 428
rect 201 425 213 459
rect 247 425 259 459
rect 293 425 305 459
rect 612 425 627 428
rect 661 425 676 428
rect 1440 425 1455 428
rect 1489 425 1504 428
rect 1900 425 1915 428
rect 1949 425 1961 459
rect 78 428 167 456
rect 538 428 627 456
rect 661 428 1302 456
rect 1366 428 1455 456
rect 1489 428 1716 456
rect 1826 428 1915 456
rect 152 456 167 459
rect 612 456 627 459
rect 661 456 676 459
rect 1440 456 1455 459
rect 1489 456 1504 459
rect 1900 456 1915 459
rect 152 459 213 465
rect 247 459 305 465
rect 612 459 676 465
rect 1440 459 1504 465
rect 1900 459 1961 465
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
flabel locali s 121 153 155 187 0 FreeSans 340 0 0 0 A0
port 1 nsew signal input
flabel locali s 305 357 339 391 0 FreeSans 340 0 0 0 A1
port 2 nsew signal input
flabel locali s 489 357 523 391 0 FreeSans 340 0 0 0 A2
port 3 nsew signal input
flabel locali s 673 153 707 187 0 FreeSans 340 0 0 0 A3
port 4 nsew signal input
flabel locali s 213 221 247 255 0 FreeSans 340 0 0 0 S0
port 5 nsew signal input
flabel locali s 1409 221 1443 255 0 FreeSans 340 0 0 0 S1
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
string MASKHINTS_NPC 0 167 2024 377
string MASKHINTS_STDCELL 0 0 2024 544
string generator omtix place
<< end >>
