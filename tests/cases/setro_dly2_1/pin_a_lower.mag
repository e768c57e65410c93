magic
tech ihp-sg13g2
timestamp 0
<< nwell >>
rect -24 175 408 417
<< nmos >>
rect 60 50 73 80
rect 111 50 136 80
rect 238 50 263 80
rect 301 50 314 105
<< pmos >>
rect 60 278 73 320
rect 111 270 136 320
rect 238 270 263 320
rect 301 236 314 320
<< ndiff >>
rect 276 80 301 105
rect 15 73 60 80
rect 15 57 22 73
rect 38 57 60 73
rect 15 50 60 57
rect 73 73 111 80
rect 73 57 84 73
rect 100 57 111 73
rect 73 50 111 57
rect 136 73 175 80
rect 136 57 152 73
rect 168 57 175 73
rect 136 50 175 57
rect 199 73 238 80
rect 199 57 206 73
rect 222 57 238 73
rect 199 50 238 57
rect 263 73 301 80
rect 263 57 274 73
rect 290 57 301 73
rect 263 50 301 57
rect 314 73 356 105
rect 314 57 333 73
rect 349 57 356 73
rect 314 50 356 57
<< pdiff >>
rect 15 307 60 320
rect 15 291 22 307
rect 38 291 60 307
rect 15 278 60 291
rect 73 307 111 320
rect 73 291 84 307
rect 100 291 111 307
rect 73 278 111 291
rect 85 270 111 278
rect 136 307 175 320
rect 136 291 152 307
rect 168 291 175 307
rect 136 270 175 291
rect 199 307 238 320
rect 199 291 206 307
rect 222 291 238 307
rect 199 270 238 291
rect 263 307 301 320
rect 263 291 274 307
rect 290 291 301 307
rect 263 270 301 291
rect 276 236 301 270
rect 314 307 356 320
rect 314 291 333 307
rect 349 291 356 307
rect 314 266 356 291
rect 314 250 333 266
rect 349 250 356 266
rect 314 236 356 250
<< ndiffc >>
rect 22 57 38 73
rect 84 57 100 73
rect 152 57 168 73
rect 206 57 222 73
rect 274 57 290 73
rect 333 57 349 73
<< pdiffc >>
rect 22 291 38 307
rect 84 291 100 307
rect 152 291 168 307
rect 206 291 222 307
rect 274 291 290 307
rect 333 291 349 307
rect 333 250 349 266
<< psubdiff >>
rect 0 8 384 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 384 8
rect 0 -15 384 -8
<< nsubdiff >>
rect 0 386 384 393
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 384 386
rect 0 363 384 370
<< psubdiffcont >>
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
rect 304 -8 320 8
rect 352 -8 368 8
<< nsubdiffcont >>
rect 16 370 32 386
rect 64 370 80 386
rect 112 370 128 386
rect 160 370 176 386
rect 208 370 224 386
rect 256 370 272 386
rect 304 370 320 386
rect 352 370 368 386
<< poly >>
rect 60 320 73 338
rect 111 320 136 338
rect 238 320 263 338
rect 301 320 314 338
rect 60 170 73 278
rect 111 233 136 270
rect 104 226 136 233
rect 104 210 111 226
rect 127 210 136 226
rect 104 203 136 210
rect 53 163 83 170
rect 53 147 60 163
rect 76 147 83 163
rect 53 140 83 147
rect 60 80 73 140
rect 111 80 136 203
rect 238 183 263 270
rect 301 183 314 236
rect 233 176 263 183
rect 233 160 240 176
rect 256 160 263 176
rect 233 153 263 160
rect 284 176 314 183
rect 284 160 291 176
rect 307 160 314 176
rect 284 153 314 160
rect 238 80 263 153
rect 301 105 314 153
rect 60 32 73 50
rect 111 32 136 50
rect 238 32 263 50
rect 301 32 314 50
<< polycont >>
rect 111 210 127 226
rect 60 147 76 163
rect 240 160 256 176
rect 291 160 307 176
<< metal1 >>
rect 0 386 384 400
rect 0 370 16 386
rect 32 370 64 386
rect 80 370 112 386
rect 128 370 160 386
rect 176 370 208 386
rect 224 370 256 386
rect 272 370 304 386
rect 320 370 352 386
rect 368 370 384 386
rect 0 356 384 370
rect 22 307 38 312
rect 22 231 38 291
rect 84 307 100 356
rect 84 286 100 291
rect 152 307 168 312
rect 22 226 127 231
rect 22 210 111 226
rect 22 205 127 210
rect 22 73 38 205
rect 152 181 168 291
rect 206 307 222 312
rect 206 226 222 291
rect 274 307 290 356
rect 274 286 290 291
rect 329 307 355 312
rect 329 291 333 307
rect 349 291 355 307
rect 329 266 355 291
rect 329 250 333 266
rect 349 250 355 266
rect 206 210 307 226
rect 58 163 88 180
rect 58 147 60 163
rect 76 147 88 163
rect 58 130 88 147
rect 152 176 261 181
rect 152 160 240 176
rect 256 160 261 176
rect 152 155 261 160
rect 286 176 307 210
rect 286 160 291 176
rect 22 52 38 57
rect 84 73 100 78
rect 84 22 100 57
rect 152 73 168 155
rect 286 126 307 160
rect 152 52 168 57
rect 206 110 307 126
rect 206 73 222 110
rect 206 52 222 57
rect 274 73 290 78
rect 274 22 290 57
rect 329 73 355 250
rect 329 57 333 73
rect 349 57 355 73
rect 329 52 355 57
rect 0 8 384 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 304 8
rect 320 -8 352 8
rect 368 -8 384 8
rect 0 -22 384 -8
<< labels >>
flabel metal1 58 130 88 180 0 FreeSans 0 0 0 0 a
port 1 nsew signal input
flabel metal1 329 52 355 312 0 FreeSans 0 0 0 0 Y
port 2 nsew signal output
flabel metal1 0 356 384 400 0 FreeSans 0 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 384 22 0 FreeSans 0 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 384 378
string LEFclass CORE
string LEFsite CoreSite
string LEFsymmetry X Y
string MASKHINTS_PSD -7 176 391 360 -7 -18 391 18
<< end >>
