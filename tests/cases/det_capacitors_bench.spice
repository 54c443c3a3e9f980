Vdet det 0 DC 0 AC 1
Xmiddle det 0 middle
Cdet det 0 30f
