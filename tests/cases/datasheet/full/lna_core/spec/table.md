| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| noise figure of the extracted core in its RF surroundings, from .noise with coil loss, highest over 800 to 1000 MHz | at most 4 | 2.9778 | dB | ss_hot | 1.8377 | 2.9778 | met |
