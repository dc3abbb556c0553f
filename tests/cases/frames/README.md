# Frames

Each file holds one frame, or frames sent one after the other, as they go on air. Each frame is an `addr` line, the address that the frame carries, and a `bits` line, its ten bits in the order they are sent (start bit, address MSB first, stop bit). A 1 is carrier on for 2 us and a 0 is carrier off. The node address is 0xB4 unless the table says otherwise.

| File | Frame address | Used for |
|---|---|---|
| wake.txt | 0xB4 | matching frame, flag must rise |
| near.txt | 0xB5 | one bit away (the last address bit), flag must stay low |
| back_to_back.txt | 0xB5, then 0xB4 | a frame for another node followed at once by a matching frame, flag must rise after the second only |
| false_wake.txt | 0x88 | a frame for another node, with the node address set to 0xCC (tests/cases/false_wake_address.txt), flag must stay low |
| twin_94.txt | 0x94 | the same hazard for node 0xDE (tests/cases/twin_94_address.txt), tried at a level and corner of its own by `make input-range` |
| midframe.txt | 0x36 | a frame already under way when the correlator arms, with the node address set to 0xB0 |

The midframe case matters because the 0x36 frame, read from its fourth bit on with idle after it, looks like a complete frame for 0xB0 (`1 10110000 0`). The correlator must not read it as one when it arms during the start bit.

The false-wake case is a strong-carrier hazard. If every 1 were read one bit long, 0x88 (`1 10001000 0`) would read as `1 11001100 0`, a complete frame for 0xCC. The bench address 0xB4 has no such twin, because a lone 1 followed by a lone 0 (its bits 5 and 6) cannot come out of a frame whose 1s all grew by one bit.
