# Case README

## 4. Structures

The package commands are listed below.

| command | builds |
|---|---|
| `kuma::pair` | two matched devices |

The structures are listed below.

| cell | kind | content |
|---|---|---|
| pair_a | pair | hv_nmos, 4 fingers a device |
| mirror_b | mirror | hv_pmos, {1 1} |
| cap_c | caparray | 4 units |

## 5. Open items

| cell | kind | content |
|---|---|---|
| not_a_structure | pair | rows outside section 4 are not read |
