# Dither pair pinned at the full ring

The first RTL stored the full ring (n = 16) as its main units with the two dither units clear, and held that pattern for every decision. With DEC alternating at n = 16, the same two units went on and off each period. After the pair is added at the head, though, the tail of the full ring is the unit after the pair, so removing those two units again took them from the head and stopped the one-way walk. The logic bench showed it in its directed full-ring case (4532 failures against the reference model, which walks the pair two units a turn).

We now move the cleared pair on by two units when a high decision follows a low one at n = 16, which is where the stored slot changes from the head to the tail. The logic bench gives 0 failures, and the full-ring case sees the pair walk round the ring.
