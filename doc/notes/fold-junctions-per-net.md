# Junction areas of the folded fingers

## Failure

The folded extraction of the first gilbert drawing gave each quad device
ad = 1.82e-11 m2 on its IF drain, where the fingers' junctions on the IF
net add up to 1.52e-11 m2, about 20 % high. The RF devices' junctions on
the cs nets were 20 % high as well, and those on vss 14 % low.

## Cause

Magic names drain and source of each finger as it finds them, and half of
the fingers of a folded group have them the other way round. fold.py added
every finger's ad to the folded ad and its as to the folded as, whatever
net each junction lay on.

## Fix

fold.py sums each finger's junction area and perimeter on the net that the
junction lies on, and writes the sums on the folded device's drain and
source nets as ad, pd, as and ps. A group of fingers shorted on one net
(the dummies) gets half the sum on each side. tests/test_fold.py checks
both orders of a two-finger group with unequal junctions.
