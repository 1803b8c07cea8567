* egret memory test deck, an RC ladder of 40 sections
* ---------------------------------------------------------------------------
* ladder.sp  RC ladder for the worker memory test
* ---------------------------------------------------------------------------
* Every run keeps 43 vectors of about 2000 points, about 0.7 MB a run.

* step input
Vin n0 0 PWL(0 0 1n 1)

* ladder
R1  n0  n1  1k
C1  n1  0   10f
R2  n1  n2  1k
C2  n2  0   10f
R3  n2  n3  1k
C3  n3  0   10f
R4  n3  n4  1k
C4  n4  0   10f
R5  n4  n5  1k
C5  n5  0   10f
R6  n5  n6  1k
C6  n6  0   10f
R7  n6  n7  1k
C7  n7  0   10f
R8  n7  n8  1k
C8  n8  0   10f
R9  n8  n9  1k
C9  n9  0   10f
R10 n9  n10 1k
C10 n10 0   10f
R11 n10 n11 1k
C11 n11 0   10f
R12 n11 n12 1k
C12 n12 0   10f
R13 n12 n13 1k
C13 n13 0   10f
R14 n13 n14 1k
C14 n14 0   10f
R15 n14 n15 1k
C15 n15 0   10f
R16 n15 n16 1k
C16 n16 0   10f
R17 n16 n17 1k
C17 n17 0   10f
R18 n17 n18 1k
C18 n18 0   10f
R19 n18 n19 1k
C19 n19 0   10f
R20 n19 n20 1k
C20 n20 0   10f
R21 n20 n21 1k
C21 n21 0   10f
R22 n21 n22 1k
C22 n22 0   10f
R23 n22 n23 1k
C23 n23 0   10f
R24 n23 n24 1k
C24 n24 0   10f
R25 n24 n25 1k
C25 n25 0   10f
R26 n25 n26 1k
C26 n26 0   10f
R27 n26 n27 1k
C27 n27 0   10f
R28 n27 n28 1k
C28 n28 0   10f
R29 n28 n29 1k
C29 n29 0   10f
R30 n29 n30 1k
C30 n30 0   10f
R31 n30 n31 1k
C31 n31 0   10f
R32 n31 n32 1k
C32 n32 0   10f
R33 n32 n33 1k
C33 n33 0   10f
R34 n33 n34 1k
C34 n34 0   10f
R35 n34 n35 1k
C35 n35 0   10f
R36 n35 n36 1k
C36 n36 0   10f
R37 n36 n37 1k
C37 n37 0   10f
R38 n37 n38 1k
C38 n38 0   10f
R39 n38 n39 1k
C39 n39 0   10f
R40 n39 n40 1k
C40 n40 0   10f

.control
${points}
.endc
.end
