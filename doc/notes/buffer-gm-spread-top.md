# Unity-gain bandwidth high at the top of the range

After the N-tail clamp was lowered to about 0.4% of IB, the gm bench printed a spread of 9.4% at tt, with the unity-gain bandwidth 9% above its 0.9 V value at 1.6 V. The loop sets gmN of the replica Tn equal to gm,ref, but the main N pair ran at a higher gm than Tn for the same control voltage. Its tail (xnt) sits at a higher drain voltage than the Tn tail (xtnt), since the main pair's sources follow the common mode, and the N pair at L = 2 um does not keep exactly the gm/ID of Tn at L = 4 um.

xnt is now 18 um wide against 20 um for xtnt. The spread became 4.7% at tt, 3.4% at ss and 3.0% at ff.

The N pair later grew to W = 15 um and Tn to W = 30 um for offset. With the wider pair the excess at 1.6 V was 10% with xnt at 18 um, and xnt is now 15.5 um. The spread is 3.6% at tt, 7.4% at ss and 9.1% at ff.
