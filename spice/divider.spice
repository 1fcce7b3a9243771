* ============================================================================
* divider.spice   floating feedback divider, R2/R1 = 92/3
* ============================================================================

* Every resistor is the same res_high_po unit (w=1.41 l=10, 2.58 kOhm at tt),
* so the ratio holds over process and temperature. 92/3 = 30.67 gives a gain
* of 30.01 dB, inside the divider's 0.1 dB share of the gain error budget.

.subckt divider outp outn fbp fbn cm vss

* R2, positive side, 92 units
xrp1   outp   rp1    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp2   rp1    rp2    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp3   rp2    rp3    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp4   rp3    rp4    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp5   rp4    rp5    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp6   rp5    rp6    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp7   rp6    rp7    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp8   rp7    rp8    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp9   rp8    rp9    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp10  rp9    rp10   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp11  rp10   rp11   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp12  rp11   rp12   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp13  rp12   rp13   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp14  rp13   rp14   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp15  rp14   rp15   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp16  rp15   rp16   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp17  rp16   rp17   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp18  rp17   rp18   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp19  rp18   rp19   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp20  rp19   rp20   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp21  rp20   rp21   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp22  rp21   rp22   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp23  rp22   rp23   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp24  rp23   rp24   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp25  rp24   rp25   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp26  rp25   rp26   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp27  rp26   rp27   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp28  rp27   rp28   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp29  rp28   rp29   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp30  rp29   rp30   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp31  rp30   rp31   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp32  rp31   rp32   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp33  rp32   rp33   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp34  rp33   rp34   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp35  rp34   rp35   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp36  rp35   rp36   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp37  rp36   rp37   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp38  rp37   rp38   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp39  rp38   rp39   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp40  rp39   rp40   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp41  rp40   rp41   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp42  rp41   rp42   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp43  rp42   rp43   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp44  rp43   rp44   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp45  rp44   rp45   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp46  rp45   rp46   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp47  rp46   rp47   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp48  rp47   rp48   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp49  rp48   rp49   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp50  rp49   rp50   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp51  rp50   rp51   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp52  rp51   rp52   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp53  rp52   rp53   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp54  rp53   rp54   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp55  rp54   rp55   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp56  rp55   rp56   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp57  rp56   rp57   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp58  rp57   rp58   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp59  rp58   rp59   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp60  rp59   rp60   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp61  rp60   rp61   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp62  rp61   rp62   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp63  rp62   rp63   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp64  rp63   rp64   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp65  rp64   rp65   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp66  rp65   rp66   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp67  rp66   rp67   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp68  rp67   rp68   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp69  rp68   rp69   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp70  rp69   rp70   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp71  rp70   rp71   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp72  rp71   rp72   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp73  rp72   rp73   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp74  rp73   rp74   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp75  rp74   rp75   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp76  rp75   rp76   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp77  rp76   rp77   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp78  rp77   rp78   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp79  rp78   rp79   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp80  rp79   rp80   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp81  rp80   rp81   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp82  rp81   rp82   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp83  rp82   rp83   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp84  rp83   rp84   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp85  rp84   rp85   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp86  rp85   rp86   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp87  rp86   rp87   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp88  rp87   rp88   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp89  rp88   rp89   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp90  rp89   rp90   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp91  rp90   rp91   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrp92  rp91   fbp    vss sky130_fd_pr__res_high_po w=1.41 l=10

* R1, positive side, 3 units
xqp1   fbp    qp1    vss sky130_fd_pr__res_high_po w=1.41 l=10
xqp2   qp1    qp2    vss sky130_fd_pr__res_high_po w=1.41 l=10
xqp3   qp2    cm     vss sky130_fd_pr__res_high_po w=1.41 l=10

* R1, negative side, 3 units
xqn1   cm     qn1    vss sky130_fd_pr__res_high_po w=1.41 l=10
xqn2   qn1    qn2    vss sky130_fd_pr__res_high_po w=1.41 l=10
xqn3   qn2    fbn    vss sky130_fd_pr__res_high_po w=1.41 l=10

* R2, negative side, 92 units
xrn1   fbn    rn1    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn2   rn1    rn2    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn3   rn2    rn3    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn4   rn3    rn4    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn5   rn4    rn5    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn6   rn5    rn6    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn7   rn6    rn7    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn8   rn7    rn8    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn9   rn8    rn9    vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn10  rn9    rn10   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn11  rn10   rn11   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn12  rn11   rn12   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn13  rn12   rn13   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn14  rn13   rn14   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn15  rn14   rn15   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn16  rn15   rn16   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn17  rn16   rn17   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn18  rn17   rn18   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn19  rn18   rn19   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn20  rn19   rn20   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn21  rn20   rn21   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn22  rn21   rn22   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn23  rn22   rn23   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn24  rn23   rn24   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn25  rn24   rn25   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn26  rn25   rn26   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn27  rn26   rn27   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn28  rn27   rn28   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn29  rn28   rn29   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn30  rn29   rn30   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn31  rn30   rn31   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn32  rn31   rn32   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn33  rn32   rn33   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn34  rn33   rn34   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn35  rn34   rn35   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn36  rn35   rn36   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn37  rn36   rn37   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn38  rn37   rn38   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn39  rn38   rn39   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn40  rn39   rn40   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn41  rn40   rn41   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn42  rn41   rn42   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn43  rn42   rn43   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn44  rn43   rn44   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn45  rn44   rn45   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn46  rn45   rn46   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn47  rn46   rn47   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn48  rn47   rn48   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn49  rn48   rn49   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn50  rn49   rn50   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn51  rn50   rn51   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn52  rn51   rn52   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn53  rn52   rn53   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn54  rn53   rn54   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn55  rn54   rn55   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn56  rn55   rn56   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn57  rn56   rn57   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn58  rn57   rn58   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn59  rn58   rn59   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn60  rn59   rn60   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn61  rn60   rn61   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn62  rn61   rn62   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn63  rn62   rn63   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn64  rn63   rn64   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn65  rn64   rn65   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn66  rn65   rn66   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn67  rn66   rn67   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn68  rn67   rn68   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn69  rn68   rn69   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn70  rn69   rn70   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn71  rn70   rn71   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn72  rn71   rn72   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn73  rn72   rn73   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn74  rn73   rn74   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn75  rn74   rn75   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn76  rn75   rn76   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn77  rn76   rn77   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn78  rn77   rn78   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn79  rn78   rn79   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn80  rn79   rn80   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn81  rn80   rn81   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn82  rn81   rn82   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn83  rn82   rn83   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn84  rn83   rn84   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn85  rn84   rn85   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn86  rn85   rn86   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn87  rn86   rn87   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn88  rn87   rn88   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn89  rn88   rn89   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn90  rn89   rn90   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn91  rn90   rn91   vss sky130_fd_pr__res_high_po w=1.41 l=10
xrn92  rn91   outn   vss sky130_fd_pr__res_high_po w=1.41 l=10

.ends divider
