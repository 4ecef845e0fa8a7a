

[IBIS Ver]   7.0
[File Name]  lithe_rx.ibs
[File Rev]   1.0

[Date]       2026-12-21

[Source]     ami/lithe_rx.py of lithe-rx, through pyibis-ami's generic.ibs.em (generated)

[Disclaimer]
THIS MODEL IS PROVIDED BY THE COPYRIGHT HOLDERS AND CONTRIBUTORS "AS IS"
AND ANY EXPRESS OR IMPLIED WARRANTIES, INCLUDING, BUT NOT LIMITED TO, THE
IMPLIED WARRANTIES OF MERCHANTABILITY AND FITNESS FOR A PARTICULAR PURPOSE ARE
DISCLAIMED. IN NO EVENT SHALL THE COPYRIGHT HOLDER OR CONTRIBUTORS BE LIABLE
FOR ANY DIRECT, INDIRECT, INCIDENTAL, SPECIAL, EXEMPLARY, OR CONSEQUENTIAL
DAMAGES (INCLUDING, BUT NOT LIMITED TO, PROCUREMENT OF SUBSTITUTE GOODS OR
SERVICES; LOSS OF USE, DATA, OR PROFITS; OR BUSINESS INTERRUPTION) HOWEVER
CAUSED AND ON ANY THEORY OF LIABILITY, WHETHER IN CONTRACT, STRICT LIABILITY,
OR TORT (INCLUDING NEGLIGENCE OR OTHERWISE) ARISING IN ANY WAY OUT OF THE USE
OF THIS MODEL, EVEN IF ADVISED OF THE POSSIBILITY OF SUCH DAMAGE.

[Notes]
This IBIS file was generated using the template file: "generic.ibs.em".

[Copyright]    lithe-rx

[Component]    lithe_rx
[Manufacturer] lithe-rx

[Package]

R_pkg     0.00     0.00     0.00
L_pkg     0.00n    0.00n    0.00n
C_pkg     0.00p    0.00p    0.00p


[Pin]  signal_name        model_name            R_pin  L_pin  C_pin
1p     1_P             lithe_rx
1n     1_N             lithe_rx
2p     2_P             lithe_rx
2n     2_N             lithe_rx
3p     3_P             lithe_rx
3n     3_N             lithe_rx


[Diff_Pin] inv_pin vdiff tdelay_typ tdelay_min tdelay_max
1p     1n     0.1V    NA    NA    NA
2p     2n     0.1V    NA    NA    NA
3p     3n     0.1V    NA    NA    NA






[Model]   lithe_rx
Model_type   Input
C_comp     0.15p    0.17p    0.13p
Vinl = 0.32499999999999996
Vinh = 0.375

[Algorithmic Model]
Executable linux_gcc4.1.2_64        lithe_rx_x86_amd64.so   lithe_rx.ami
[End Algorithmic Model]

[GND Clamp]
-0.70    -10.0    -10.0    -10.0
 0.00     0.000e+00     0.000e+00     0.000e+00
 0.70     7.000e-03     6.087e-03     8.235e-03
 1.40     1.400e-02     1.217e-02     1.647e-02

[Power Clamp]
-0.70    10.0    10.0    10.0
 0.00    -0.000e+00    -0.000e+00    -0.000e+00
 0.70    -7.000e-03    -6.087e-03    -8.235e-03
 1.40    -1.400e-02    -1.217e-02    -1.647e-02

[Temperature_Range]     25.0    110.0    -10.0
[Voltage_Range]         0.70     0.67     0.73


[END]
