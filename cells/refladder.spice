.subckt refladder top bot tap3 tap5 tap6 tap7 tap9 avss
xr1 bot n1 avss rsil w=0.5u l=415u            ; 5.6 kohm, keeps the ladder under 20 uA at ss_cold
xr2 n1 n2 avss rsil w=0.5u l=415u             ; equal segment
xr3 n2 tap3 avss rsil w=0.5u l=415u           ; equal segment
xr4 tap3 n4 avss rsil w=0.5u l=415u           ; equal segment
xr5 n4 tap5 avss rsil w=0.5u l=415u           ; equal segment
xr6 tap5 tap6 avss rsil w=0.5u l=415u         ; equal segment
xr7 tap6 tap7 avss rsil w=0.5u l=415u         ; equal segment
xr8 tap7 n8 avss rsil w=0.5u l=415u           ; equal segment
xr9 n8 tap9 avss rsil w=0.5u l=415u           ; equal segment
xr10 tap9 n10 avss rsil w=0.5u l=415u         ; equal segment
xr11 n10 n11 avss rsil w=0.5u l=415u          ; equal segment
xr12 n11 top avss rsil w=0.5u l=415u          ; equal segment
.ends refladder
