# Stress balance with a fixed turn mark

The ring advanced its head and tail by one extra unit on the edge where unit 0 left the arc. The loop model, which runs the same rule and matches the RTL and the logic bench's reference model on a shared sequence of 4000 decisions, gave a stress balance of 12.2% at ss_hot and 14.8% at ff_cold over the 2000-cycle profile, against the 10% of the specification.

The extra advance shortens by one step the dwell of every unit in the arc at that edge, and with the trigger always at unit 0 these were always the same units, just ahead of it. Held at one even n for 2000 periods the advance made the balance worse than no advance at all (n = 2: 28.8% against 1.0%, n = 4: 15.2% against 0.0%), while it still evened the parity of a steady odd n (n = 3: 21.8% against 27.0%).

The advance now falls where a marked unit leaves the arc, and the mark moves on by one unit at each advance, so the units that lose the step change from turn to turn. The mark is a 5-bit register on its own clock-gate cell. The model gives 3.5% at ss_hot and 4.0% at ff_cold on the same profile with the test corners of its pytest cases, and the logic bench and the shared sequence show the RTL, the reference model and the loop model in step.
