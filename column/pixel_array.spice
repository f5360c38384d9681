* Moorbus pixel array: sixteen pixels strapped to the column lines

* Pixel k sits at position k from the bottom and pulls na[j] where bit j of k is 1, nab[j] where it is 0.
.subckt pixel_array spad0 spad1 spad2 spad3 spad4 spad5 spad6 spad7 spad8 spad9 spad10 spad11 spad12 spad13 spad14 spad15
+ nrech_h vq_h nout na0 na1 na2 na3 nab0 nab1 nab2 nab3 vddh vss
xpixel0  spad0  nrech_h vq_h nout nab0 nab1 nab2 nab3 vddh vss pixel
xpixel1  spad1  nrech_h vq_h nout na0  nab1 nab2 nab3 vddh vss pixel
xpixel2  spad2  nrech_h vq_h nout nab0 na1  nab2 nab3 vddh vss pixel
xpixel3  spad3  nrech_h vq_h nout na0  na1  nab2 nab3 vddh vss pixel
xpixel4  spad4  nrech_h vq_h nout nab0 nab1 na2  nab3 vddh vss pixel
xpixel5  spad5  nrech_h vq_h nout na0  nab1 na2  nab3 vddh vss pixel
xpixel6  spad6  nrech_h vq_h nout nab0 na1  na2  nab3 vddh vss pixel
xpixel7  spad7  nrech_h vq_h nout na0  na1  na2  nab3 vddh vss pixel
xpixel8  spad8  nrech_h vq_h nout nab0 nab1 nab2 na3  vddh vss pixel
xpixel9  spad9  nrech_h vq_h nout na0  nab1 nab2 na3  vddh vss pixel
xpixel10 spad10 nrech_h vq_h nout nab0 na1  nab2 na3  vddh vss pixel
xpixel11 spad11 nrech_h vq_h nout na0  na1  nab2 na3  vddh vss pixel
xpixel12 spad12 nrech_h vq_h nout nab0 nab1 na2  na3  vddh vss pixel
xpixel13 spad13 nrech_h vq_h nout na0  nab1 na2  na3  vddh vss pixel
xpixel14 spad14 nrech_h vq_h nout nab0 na1  na2  na3  vddh vss pixel
xpixel15 spad15 nrech_h vq_h nout na0  na1  na2  na3  vddh vss pixel
.ends pixel_array
