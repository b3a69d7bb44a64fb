magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 2890 582
<< pwell >>
rect 29 -17 63 0
rect 0 0 2852 261
<< scnmos >>
rect 215 47 245 131
rect 307 47 337 131
rect 675 47 705 131
rect 767 47 797 131
rect 1043 47 1073 131
rect 1411 47 1441 131
rect 1503 47 1533 131
rect 1871 47 1901 131
rect 1963 47 1993 131
rect 2239 47 2269 131
rect 2331 47 2361 131
rect 2607 47 2637 131
rect 2699 47 2729 131
<< scpmoshvt >>
rect 123 413 153 497
rect 215 413 245 497
rect 307 413 337 497
rect 399 413 429 497
rect 675 413 705 497
rect 767 413 797 497
rect 1043 413 1073 497
rect 1319 413 1349 497
rect 1411 413 1441 497
rect 1503 413 1533 497
rect 1595 413 1625 497
rect 1871 413 1901 497
rect 1963 413 1993 497
rect 2239 413 2269 497
rect 2331 413 2361 497
rect 2607 413 2637 497
rect 2699 413 2729 497
<< ndiff >>
rect 155 47 215 69
rect 245 47 307 69
rect 337 47 397 69
rect 615 47 675 69
rect 705 47 767 69
rect 797 47 857 69
rect 983 47 1043 69
rect 1073 47 1133 69
rect 1351 47 1411 69
rect 1441 47 1503 69
rect 1533 47 1593 69
rect 1811 47 1871 69
rect 1901 47 1963 69
rect 1993 47 2053 69
rect 2179 47 2239 69
rect 2269 47 2331 69
rect 2361 47 2421 69
rect 2547 47 2607 69
rect 2637 47 2699 69
rect 2729 47 2789 69
rect 155 69 167 103
rect 201 69 215 103
rect 245 69 259 103
rect 293 69 307 103
rect 337 69 351 103
rect 385 69 397 103
rect 615 69 627 103
rect 661 69 675 103
rect 705 69 719 103
rect 753 69 767 103
rect 797 69 811 103
rect 845 69 857 103
rect 983 69 995 103
rect 1029 69 1043 103
rect 1073 69 1087 103
rect 1121 69 1133 103
rect 1351 69 1363 103
rect 1397 69 1411 103
rect 1441 69 1455 103
rect 1489 69 1503 103
rect 1533 69 1547 103
rect 1581 69 1593 103
rect 1811 69 1823 103
rect 1857 69 1871 103
rect 1901 69 1915 103
rect 1949 69 1963 103
rect 1993 69 2007 103
rect 2041 69 2053 103
rect 2179 69 2191 103
rect 2225 69 2239 103
rect 2269 69 2283 103
rect 2317 69 2331 103
rect 2361 69 2375 103
rect 2409 69 2421 103
rect 2547 69 2559 103
rect 2593 69 2607 103
rect 2637 69 2651 103
rect 2685 69 2699 103
rect 2729 69 2743 103
rect 2777 69 2789 103
rect 155 103 215 131
rect 245 103 307 131
rect 337 103 397 131
rect 615 103 675 131
rect 705 103 767 131
rect 797 103 857 131
rect 983 103 1043 131
rect 1073 103 1133 131
rect 1351 103 1411 131
rect 1441 103 1503 131
rect 1533 103 1593 131
rect 1811 103 1871 131
rect 1901 103 1963 131
rect 1993 103 2053 131
rect 2179 103 2239 131
rect 2269 103 2331 131
rect 2361 103 2421 131
rect 2547 103 2607 131
rect 2637 103 2699 131
rect 2729 103 2789 131
<< pdiff >>
rect 63 413 123 441
rect 153 413 215 441
rect 245 413 307 441
rect 337 413 399 441
rect 429 413 489 441
rect 615 413 675 441
rect 705 413 767 441
rect 797 413 857 441
rect 983 413 1043 441
rect 1073 413 1133 441
rect 1259 413 1319 441
rect 1349 413 1411 441
rect 1441 413 1503 441
rect 1533 413 1595 441
rect 1625 413 1685 441
rect 1811 413 1871 441
rect 1901 413 1963 441
rect 1993 413 2053 441
rect 2179 413 2239 441
rect 2269 413 2331 441
rect 2361 413 2421 441
rect 2547 413 2607 441
rect 2637 413 2699 441
rect 2729 413 2789 441
rect 63 441 75 475
rect 109 441 123 475
rect 153 441 167 475
rect 201 441 215 475
rect 245 441 259 475
rect 293 441 307 475
rect 337 441 351 475
rect 385 441 399 475
rect 429 441 443 475
rect 477 441 489 475
rect 615 441 627 475
rect 661 441 675 475
rect 705 441 719 475
rect 753 441 767 475
rect 797 441 811 475
rect 845 441 857 475
rect 983 441 995 475
rect 1029 441 1043 475
rect 1073 441 1087 475
rect 1121 441 1133 475
rect 1259 441 1271 475
rect 1305 441 1319 475
rect 1349 441 1363 475
rect 1397 441 1411 475
rect 1441 441 1455 475
rect 1489 441 1503 475
rect 1533 441 1547 475
rect 1581 441 1595 475
rect 1625 441 1639 475
rect 1673 441 1685 475
rect 1811 441 1823 475
rect 1857 441 1871 475
rect 1901 441 1915 475
rect 1949 441 1963 475
rect 1993 441 2007 475
rect 2041 441 2053 475
rect 2179 441 2191 475
rect 2225 441 2239 475
rect 2269 441 2283 475
rect 2317 441 2331 475
rect 2361 441 2375 475
rect 2409 441 2421 475
rect 2547 441 2559 475
rect 2593 441 2607 475
rect 2637 441 2651 475
rect 2685 441 2699 475
rect 2729 441 2743 475
rect 2777 441 2789 475
rect 63 475 123 497
rect 153 475 215 497
rect 245 475 307 497
rect 337 475 399 497
rect 429 475 489 497
rect 615 475 675 497
rect 705 475 767 497
rect 797 475 857 497
rect 983 475 1043 497
rect 1073 475 1133 497
rect 1259 475 1319 497
rect 1349 475 1411 497
rect 1441 475 1503 497
rect 1533 475 1595 497
rect 1625 475 1685 497
rect 1811 475 1871 497
rect 1901 475 1963 497
rect 1993 475 2053 497
rect 2179 475 2239 497
rect 2269 475 2331 497
rect 2361 475 2421 497
rect 2547 475 2607 497
rect 2637 475 2699 497
rect 2729 475 2789 497
<< ndiffc >>
rect 167 69 201 103
rect 259 69 293 103
rect 351 69 385 103
rect 627 69 661 103
rect 719 69 753 103
rect 811 69 845 103
rect 995 69 1029 103
rect 1087 69 1121 103
rect 1363 69 1397 103
rect 1455 69 1489 103
rect 1547 69 1581 103
rect 1823 69 1857 103
rect 1915 69 1949 103
rect 2007 69 2041 103
rect 2191 69 2225 103
rect 2283 69 2317 103
rect 2375 69 2409 103
rect 2559 69 2593 103
rect 2651 69 2685 103
rect 2743 69 2777 103
<< pdiffc >>
rect 75 441 109 475
rect 167 441 201 475
rect 259 441 293 475
rect 351 441 385 475
rect 443 441 477 475
rect 627 441 661 475
rect 719 441 753 475
rect 811 441 845 475
rect 995 441 1029 475
rect 1087 441 1121 475
rect 1271 441 1305 475
rect 1363 441 1397 475
rect 1455 441 1489 475
rect 1547 441 1581 475
rect 1639 441 1673 475
rect 1823 441 1857 475
rect 1915 441 1949 475
rect 2007 441 2041 475
rect 2191 441 2225 475
rect 2283 441 2317 475
rect 2375 441 2409 475
rect 2559 441 2593 475
rect 2651 441 2685 475
rect 2743 441 2777 475
<< poly >>
rect 215 21 245 47
rect 307 21 337 47
rect 675 21 705 47
rect 767 21 797 47
rect 1043 21 1073 47
rect 1411 21 1441 47
rect 1503 21 1533 47
rect 1871 21 1901 47
rect 1963 21 1993 47
rect 2239 21 2269 47
rect 2331 21 2361 47
rect 2607 21 2637 47
rect 2699 21 2729 47
rect 215 131 245 177
rect 307 131 337 279
rect 675 131 705 279
rect 767 131 797 223
rect 1043 131 1073 211
rect 1411 131 1441 211
rect 1503 131 1533 291
rect 1871 131 1901 223
rect 1963 131 1993 211
rect 2239 131 2269 211
rect 2331 131 2361 291
rect 2607 131 2637 279
rect 2699 131 2729 177
rect 197 177 263 187
rect 2681 177 2747 187
rect 197 187 213 189
rect 247 187 263 221
rect 2681 187 2697 221
rect 2731 187 2747 221
rect 123 189 213 219
rect 841 211 907 221
rect 1025 211 1091 221
rect 1393 211 1459 221
rect 1761 211 1827 221
rect 1945 211 2011 221
rect 2221 211 2287 221
rect 123 219 153 413
rect 197 219 213 221
rect 197 221 263 231
rect 841 221 857 223
rect 891 221 907 255
rect 1025 221 1041 255
rect 1075 221 1091 255
rect 1393 221 1409 223
rect 1443 221 1459 255
rect 1761 221 1777 255
rect 1811 221 1827 223
rect 1945 221 1961 255
rect 1995 221 2011 255
rect 2221 221 2237 255
rect 2271 221 2287 255
rect 2681 221 2747 231
rect 767 223 857 253
rect 1319 223 1409 253
rect 1811 223 1901 253
rect 215 231 245 413
rect 2699 231 2729 413
rect 767 253 797 413
rect 841 253 857 255
rect 1319 253 1349 413
rect 1393 253 1409 255
rect 1811 253 1827 255
rect 1871 253 1901 413
rect 841 255 907 265
rect 1025 255 1091 265
rect 1393 255 1459 265
rect 1761 255 1827 265
rect 1945 255 2011 265
rect 2221 255 2287 265
rect 1043 265 1073 413
rect 1411 265 1441 413
rect 1963 265 1993 413
rect 2239 265 2269 413
rect 289 279 355 289
rect 657 279 723 289
rect 1577 279 1643 289
rect 2405 279 2471 289
rect 2589 279 2655 289
rect 289 289 305 323
rect 339 289 355 291
rect 657 289 673 323
rect 707 289 723 323
rect 1577 289 1593 291
rect 1627 289 1643 323
rect 2405 289 2421 291
rect 2455 289 2471 323
rect 2589 289 2605 323
rect 2639 289 2655 323
rect 339 291 429 321
rect 1503 291 1593 321
rect 2331 291 2421 321
rect 339 321 355 323
rect 399 321 429 413
rect 1503 321 1533 413
rect 1577 321 1593 323
rect 2331 321 2361 413
rect 2405 321 2421 323
rect 289 323 355 333
rect 657 323 723 333
rect 1577 323 1643 333
rect 2405 323 2471 333
rect 2589 323 2655 333
rect 307 333 337 413
rect 675 333 705 413
rect 1595 333 1625 413
rect 2607 333 2637 413
rect 123 497 153 523
rect 215 497 245 523
rect 307 497 337 523
rect 399 497 429 523
rect 675 497 705 523
rect 767 497 797 523
rect 1043 497 1073 523
rect 1319 497 1349 523
rect 1411 497 1441 523
rect 1503 497 1533 523
rect 1595 497 1625 523
rect 1871 497 1901 523
rect 1963 497 1993 523
rect 2239 497 2269 523
rect 2331 497 2361 523
rect 2607 497 2637 523
rect 2699 497 2729 523
<< polycont >>
rect 213 187 247 221
rect 2697 187 2731 221
rect 857 221 891 255
rect 1041 221 1075 255
rect 1409 221 1443 255
rect 1777 221 1811 255
rect 1961 221 1995 255
rect 2237 221 2271 255
rect 305 289 339 323
rect 673 289 707 323
rect 1593 289 1627 323
rect 2421 289 2455 323
rect 2605 289 2639 323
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
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2852 17
rect 259 17 293 69
rect 1087 17 1121 69
rect 1455 17 1489 69
rect 2651 17 2685 69
rect 167 53 201 69
rect 351 53 385 69
rect 627 53 661 69
rect 719 53 753 69
rect 811 53 845 69
rect 995 53 1029 69
rect 1363 53 1397 69
rect 1547 53 1581 69
rect 1823 53 1857 69
rect 1915 53 1949 69
rect 2007 53 2041 69
rect 2191 53 2225 69
rect 2283 53 2317 69
rect 2375 53 2409 69
rect 2559 53 2593 69
rect 2743 53 2777 69
rect 259 103 293 119
rect 351 103 385 153
rect 627 103 661 153
rect 719 103 753 221
rect 995 103 1029 153
rect 1087 103 1121 119
rect 1363 103 1397 153
rect 1455 103 1489 119
rect 1823 103 1857 153
rect 1915 103 1949 153
rect 2375 103 2409 153
rect 2559 103 2593 221
rect 2651 103 2685 119
rect 213 153 247 187
rect 351 153 477 187
rect 569 153 661 187
rect 1271 153 1857 187
rect 1915 153 2409 187
rect 2685 153 2731 187
rect 167 187 213 221
rect 247 187 293 221
rect 443 187 477 221
rect 1087 187 1121 221
rect 1271 187 1305 357
rect 2099 187 2133 357
rect 2651 187 2697 221
rect 2731 187 2777 221
rect 75 221 109 289
rect 213 221 259 255
rect 293 221 351 255
rect 443 221 615 255
rect 841 221 857 255
rect 891 221 1041 255
rect 1075 221 1121 255
rect 1363 221 1409 255
rect 1443 221 1489 255
rect 1547 221 1581 289
rect 1673 221 1777 255
rect 1811 221 1827 255
rect 1949 221 1961 255
rect 1995 221 2011 255
rect 2221 221 2237 255
rect 2271 221 2559 255
rect 535 255 569 357
rect 1363 255 1397 289
rect 75 289 167 323
rect 259 289 305 323
rect 339 289 443 323
rect 657 289 673 323
rect 707 289 995 323
rect 1363 289 1443 323
rect 1501 289 1593 323
rect 1627 289 1643 323
rect 1823 289 2007 323
rect 2405 289 2421 323
rect 2455 289 2605 323
rect 2639 289 2655 323
rect 259 323 293 357
rect 995 323 1029 441
rect 1823 323 1857 357
rect 2283 323 2317 441
rect 109 357 201 391
rect 351 357 627 391
rect 1271 357 1489 391
rect 1547 357 1857 391
rect 1915 357 2225 391
rect 2697 357 2743 391
rect 167 391 201 441
rect 351 391 385 441
rect 627 391 661 441
rect 719 391 753 441
rect 1363 391 1397 425
rect 1547 391 1581 441
rect 1823 391 1857 441
rect 1915 391 1949 441
rect 2191 391 2225 441
rect 2559 391 2593 441
rect 2743 391 2777 441
rect 75 425 109 441
rect 259 425 293 441
rect 443 425 477 441
rect 1087 425 1121 441
rect 1271 425 1305 441
rect 1455 425 1489 441
rect 1639 425 1673 441
rect 2651 425 2685 441
rect 75 475 109 527
rect 167 475 201 491
rect 259 475 293 527
rect 351 475 385 491
rect 443 475 477 527
rect 627 475 661 491
rect 719 475 753 491
rect 811 475 845 491
rect 995 475 1029 491
rect 1087 475 1121 527
rect 1271 475 1305 527
rect 1363 475 1397 491
rect 1455 475 1489 527
rect 1547 475 1581 491
rect 1639 475 1673 527
rect 1823 475 1857 491
rect 1915 475 1949 491
rect 2007 475 2041 491
rect 2191 475 2225 491
rect 2283 475 2317 491
rect 2375 475 2409 491
rect 2559 475 2593 491
rect 2651 475 2685 527
rect 2743 475 2777 491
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
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2852 561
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
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 167 85 201 119
rect 811 85 845 119
rect 1547 85 1581 119
rect 2007 85 2041 119
rect 2191 85 2225 119
rect 2283 85 2317 119
rect 2743 85 2777 119
rect 535 153 569 187
rect 995 153 1029 187
rect 1087 153 1121 187
rect 2651 153 2685 187
rect 259 221 293 255
rect 351 221 385 255
rect 719 221 753 255
rect 1639 221 1673 255
rect 1915 221 1949 255
rect 2559 221 2593 255
rect 167 289 201 323
rect 443 289 477 323
rect 995 289 1029 323
rect 2007 289 2041 323
rect 2283 289 2317 323
rect 75 357 109 391
rect 259 357 293 391
rect 627 357 661 391
rect 719 357 753 391
rect 2559 357 2593 391
rect 2743 357 2777 391
rect 811 425 845 459
rect 1363 425 1397 459
rect 2007 425 2041 459
rect 2375 425 2409 459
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
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 2789 527 2823 561
<< metal1 >>
rect 0 -48 2852 -17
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
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2852 17
rect 0 17 2852 48
rect 155 79 213 85
rect 796 79 857 85
rect 1532 79 1596 85
rect 1992 79 2053 85
rect 2179 79 2237 85
rect 2271 79 2329 85
rect 2731 79 2789 85
rect 155 85 167 119
rect 201 85 213 119
rect 796 85 811 88
rect 845 85 857 119
rect 1532 85 1547 88
rect 1581 85 1596 88
rect 1992 85 2007 88
rect 2041 85 2053 119
rect 2179 85 2191 119
rect 2225 85 2237 119
rect 2271 85 2283 119
rect 2317 85 2329 119
rect 2731 85 2743 119
rect 2777 85 2789 119
rect 492 88 811 116
rect 1458 88 1547 116
rect 1581 88 2007 116
rect 630 116 658 351
rect 796 116 811 119
rect 1532 116 1547 119
rect 1581 116 1596 119
rect 1992 116 2007 119
rect 155 119 213 125
rect 796 119 857 125
rect 1532 119 1596 125
rect 1992 119 2053 125
rect 2179 119 2237 125
rect 2271 119 2329 125
rect 2731 119 2789 125
rect 170 125 198 283
rect 2010 125 2038 283
rect 2194 125 2222 360
rect 2286 125 2314 156
rect 2746 125 2774 351
rect 523 147 581 153
rect 983 147 1041 153
rect 1075 147 1136 153
rect 2636 147 2697 153
rect 523 153 535 187
rect 569 153 581 187
rect 983 153 995 187
rect 1029 153 1041 187
rect 1075 153 1087 187
rect 1121 153 1136 156
rect 2636 153 2651 156
rect 2685 153 2697 187
rect 1121 156 1946 184
rect 2286 156 2651 184
rect 1121 184 1136 187
rect 1918 184 1946 215
rect 2286 184 2314 283
rect 2636 184 2651 187
rect 523 187 581 193
rect 983 187 1041 193
rect 1075 187 1136 193
rect 2636 187 2697 193
rect 538 193 566 428
rect 998 193 1026 224
rect 247 215 308 221
rect 336 215 397 221
rect 707 215 765 221
rect 1624 215 1685 221
rect 1903 215 1961 221
rect 2547 215 2605 221
rect 247 221 259 255
rect 293 221 308 224
rect 336 221 351 224
rect 385 221 397 255
rect 707 221 719 255
rect 753 221 765 255
rect 1624 221 1639 224
rect 1673 221 1685 255
rect 1903 221 1915 255
rect 1949 221 1961 255
rect 2547 221 2559 255
rect 2593 221 2605 255
rect 293 224 351 252
rect 998 224 1639 252
rect 293 252 308 255
rect 336 252 351 255
rect 998 252 1026 283
rect 1624 252 1639 255
rect 247 255 308 261
rect 336 255 397 261
rect 707 255 765 261
rect 1624 255 1685 261
rect 1903 255 1961 261
rect 2547 255 2605 261
rect 722 261 750 351
rect 2562 261 2590 351
rect 155 283 213 289
rect 431 283 489 289
rect 983 283 1041 289
rect 1995 283 2053 289
rect 2271 283 2329 289
rect 155 289 167 323
rect 201 289 213 323
rect 431 289 443 323
rect 477 289 489 323
rect 983 289 995 323
rect 1029 289 1041 323
rect 1995 289 2007 323
rect 2041 289 2053 323
rect 2271 289 2283 323
rect 2317 289 2329 323
rect 155 323 213 329
rect 431 323 489 329
rect 983 323 1041 329
rect 1995 323 2053 329
rect 2271 323 2329 329
rect 170 329 198 428
rect 446 329 474 360
rect 63 351 121 357
rect 247 351 308 357
rect 615 351 673 357
rect 707 351 768 357
rect 2547 351 2605 357
rect 2731 351 2789 357
rect 63 357 75 391
rect 109 357 121 391
rect 247 357 259 391
rect 293 357 308 360
rect 615 357 627 391
rect 661 357 673 391
rect 707 357 719 391
rect 753 357 768 360
rect 2547 357 2559 391
rect 2593 357 2605 391
rect 2731 357 2743 391
rect 2777 357 2789 391
rect 293 360 474 388
rect 753 360 2406 388
rect 293 388 308 391
rect 753 388 768 391
rect 2378 388 2406 419
rect 63 391 121 397
rect 247 391 308 397
rect 615 391 673 397
rect 707 391 768 397
rect 2547 391 2605 397
rect 2731 391 2789 397
rect 78 397 106 428
rect 796 419 857 425
rect 1348 419 1412 425
rect 1992 419 2056 425
rect 2363 419 2421 425
rect 796 425 811 428
rect 845 425 857 459
rect 1348 425 1363 428
rect 1397 425 1412 428
rect 1992 425 2007 428
rect 2041 425 2056 428
rect 2363 425 2375 459
rect 2409 425 2421 459
rect 78 428 811 456
rect 1274 428 1363 456
rect 1397 428 2007 456
rect 2041 428 2084 456
rect 796 456 811 459
rect 1348 456 1363 459
rect 1397 456 1412 459
rect 1992 456 2007 459
rect 2041 456 2056 459
rect 796 459 857 465
rect 1348 459 1412 465
rect 1992 459 2056 465
rect 2363 459 2421 465
rect 0 496 2852 527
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
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2789 561
rect 2823 527 2852 561
rect 0 561 2852 592
<< labels >>
flabel locali s 213 153 247 187 0 FreeSans 340 0 0 0 A0
port 1 nsew signal input
flabel locali s 305 289 339 323 0 FreeSans 340 0 0 0 A1
port 2 nsew signal input
flabel locali s 1409 289 1443 323 0 FreeSans 340 0 0 0 A2
port 3 nsew signal input
flabel locali s 1501 289 1535 323 0 FreeSans 340 0 0 0 A3
port 4 nsew signal input
flabel locali s 949 221 983 255 0 FreeSans 340 0 0 0 S0
port 5 nsew signal input
flabel locali s 2421 289 2455 323 0 FreeSans 340 0 0 0 S1
port 6 nsew signal input
flabel metal1 s 0 -48 2852 48 0 FreeSans 200 0 0 0 VGND
port 7 nsew ground bidirectional abutment
flabel pwell s 29 -17 63 17 0 FreeSans 200 0 0 0 VNB
port 8 nsew ground bidirectional
flabel nwell s 29 527 63 561 0 FreeSans 200 0 0 0 VPB
port 9 nsew power bidirectional
flabel metal1 s 0 496 2852 592 0 FreeSans 200 0 0 0 VPWR
port 10 nsew power bidirectional abutment
flabel locali s 2697 357 2731 391 0 FreeSans 340 0 0 0 X
port 11 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2852 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2852 203
string MASKHINTS_PSDM 0 388 2852 582
string MASKHINTS_HVTP 0 250 2852 544
string MASKHINTS_NPC 0 167 2852 343
string MASKHINTS_STDCELL 0 0 2852 544
string generator omtix place
<< end >>
