# grove_filter: bypass mode and its pole

## Design

While fast is high, each ladder resistor is shunted by an n switch (2/0.25 um) in series with a rhigh of a twentieth of its value (RB1 about 52 kohm, RB2 about 138 kohm). Each switch has its source on the lower-impedance node (in or n1) and its drain on the node towards the small resistor. The switches are n devices only, gated directly by fast, so the cell needs no inverter and draws no supply current. The vdd port is not connected inside.

## Leakage with fast low

A p device would put its gate-overlap current (and, with its well on vdd, a junction current) onto the ladder nodes. Per um of width at ff, 85 C, that is 3.5 to 12 pA flowing in. An off n device draws about 1.4 pA/um. The error at out is this current times the DC resistance back to the tap, up to about 2.7 Mohm at fast_hot. With n switches only, tb/blocks/filter.sp gives -7.2 uV at fast_hot, -1.4 uV at tt and -0.2 uV at slow_cold.

## The pole in bypass mode

A fast pole of 25 to 35 kHz was targeted. With a stiff source the bypassed ladder's slow mode is 16 kHz at tt and 27 kHz at fast_hot (scratch run with the 300 kohm removed). The 300 kohm tap source cannot be bypassed, however, and it charges C1 + C2 (88 pF). That alone limits the slow mode to about 6 kHz. (In the whole chip the tap's source is about 600 kohm, the R3 string below it, and the bypassed slow mode is 2.63 kHz at tt; see start-tap-time-constant.md.) In the bench, the bypassed ladder's modes are:

| Corner | Slow mode | Fast mode | Loss at 200 kHz, source to out |
|---|---|---|---|
| tt | 4.56 kHz | 54.8 kHz | 44.4 dB |
| slow_cold | 3.50 kHz | 35.9 kHz | 50.2 dB |
| fast_hot | 5.99 kHz | 90.7 kHz | 38.2 dB |

The lower pole helps the release, because less of the chopper triangle reaches the capacitors. The ripple on out during bypass is 99 uV peak at tt and 201 uV at fast_hot. After release, out stays within 0.027 % of the input at fast_hot (0.033 % at the worst of four release phases tried). It still settles within 480 us, since 3.5 kHz at slow_cold is a 45 us time constant. The release kick (charge injection into 44 pF) is -28 to -42 uV.

The switches measure 2.6 kohm at tt, 9.4 kohm at slow_cold and 1.3 kohm at fast_hot at 0.6 V.

## Bench note

The triangle source uses a 1 ps top width. With a zero width the source did not make a symmetric triangle, and the output settled 10 mV high.
