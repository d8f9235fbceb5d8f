* Vtxin0, Vtxin1, Vtxin2, Vtxin3: txd0..3's inputs (the complement of bits 4k + i; 2311 bits of PRBS7 at 8 Gb/s, 15
* ps edges); PWL written as text, included by blocks/tx_drive/tx_drive_tb_codes.sp.
Vtxin0 txin0 0 pwl(
+ 0p 0 1305p 0 1320p {vdd} 2805p {vdd} 2820p 0 3305p 0 3320p {vdd} 4305p {vdd} 4320p 0 4805p 0
+ 4820p {vdd} 5805p {vdd} 5820p 0 6805p 0 6820p {vdd} 7305p {vdd} 7320p 0 8305p 0 8320p {vdd} 8805p {vdd}
+ 8820p 0 9305p 0 9320p {vdd} 9805p {vdd} 9820p 0 10805p 0 10820p {vdd} 11305p {vdd} 11320p 0 13305p 0
+ 13320p {vdd} 13805p {vdd} 13820p 0 14805p 0 14820p {vdd} 16305p {vdd} 16320p 0 17305p 0 17320p {vdd} 17805p {vdd}
+ 17820p 0 18305p 0 18320p {vdd} 19305p {vdd} 19320p 0 19805p 0 19820p {vdd} 20305p {vdd} 20320p 0 21805p 0
+ 21820p {vdd} 22305p {vdd} 22320p 0 23805p 0 23820p {vdd} 24805p {vdd} 24820p 0 25805p 0 25820p {vdd} 26805p {vdd}
+ 26820p 0 27305p 0 27320p {vdd} 27805p {vdd} 27820p 0 28305p 0 28320p {vdd} 28805p {vdd} 28820p 0 29305p 0
+ 29320p {vdd} 29805p {vdd} 29820p 0 33305p 0 33320p {vdd} 36305p {vdd} 36320p 0 36805p 0 36820p {vdd} 39305p {vdd}
+ 39320p 0 40305p 0 40320p {vdd} 42305p {vdd} 42320p 0 42805p 0 42820p {vdd} 43305p {vdd} 43320p 0 43805p 0
+ 43820p {vdd} 45305p {vdd} 45320p 0 47305p 0 47320p {vdd} 48305p {vdd} 48320p 0 48805p 0 48820p {vdd} 50305p {vdd}
+ 50320p 0 50805p 0 50820p {vdd} 51305p {vdd} 51320p 0 52305p 0 52320p {vdd} 53305p {vdd} 53320p 0 54805p 0
+ 54820p {vdd} 55305p {vdd} 55320p 0 55805p 0 55820p {vdd} 56305p {vdd} 56320p 0 56805p 0 56820p {vdd} 57805p {vdd}
+ 57820p 0 60305p 0 60320p {vdd} 60805p {vdd} 60820p 0 61305p 0 61320p {vdd} 63305p {vdd} 63320p 0 64805p 0
+ 64820p {vdd} 66305p {vdd} 66320p 0 66805p 0 66820p {vdd} 67805p {vdd} 67820p 0 68305p 0 68320p {vdd} 69305p {vdd}
+ 69320p 0 70305p 0 70320p {vdd} 70805p {vdd} 70820p 0 71805p 0 71820p {vdd} 72305p {vdd} 72320p 0 72805p 0
+ 72820p {vdd} 73305p {vdd} 73320p 0 74305p 0 74320p {vdd} 74805p {vdd} 74820p 0 76805p 0 76820p {vdd} 77305p {vdd}
+ 77320p 0 78305p 0 78320p {vdd} 79805p {vdd} 79820p 0 80805p 0 80820p {vdd} 81305p {vdd} 81320p 0 81805p 0
+ 81820p {vdd} 82805p {vdd} 82820p 0 83305p 0 83320p {vdd} 83805p {vdd} 83820p 0 85305p 0 85320p {vdd} 85805p {vdd}
+ 85820p 0 87305p 0 87320p {vdd} 88305p {vdd} 88320p 0 89305p 0 89320p {vdd} 90305p {vdd} 90320p 0 90805p 0
+ 90820p {vdd} 91305p {vdd} 91320p 0 91805p 0 91820p {vdd} 92305p {vdd} 92320p 0 92805p 0 92820p {vdd} 93305p {vdd}
+ 93320p 0 96805p 0 96820p {vdd} 99805p {vdd} 99820p 0 100305p 0 100320p {vdd} 102805p {vdd} 102820p 0 103805p 0
+ 103820p {vdd} 105805p {vdd} 105820p 0 106305p 0 106320p {vdd} 106805p {vdd} 106820p 0 107305p 0 107320p {vdd} 108805p {vdd}
+ 108820p 0 110805p 0 110820p {vdd} 111805p {vdd} 111820p 0 112305p 0 112320p {vdd} 113805p {vdd} 113820p 0 114305p 0
+ 114320p {vdd} 114805p {vdd} 114820p 0 115805p 0 115820p {vdd} 116805p {vdd} 116820p 0 118305p 0 118320p {vdd} 118805p {vdd}
+ 118820p 0 119305p 0 119320p {vdd} 119805p {vdd} 119820p 0 120305p 0 120320p {vdd} 121305p {vdd} 121320p 0 123805p 0
+ 123820p {vdd} 124305p {vdd} 124320p 0 124805p 0 124820p {vdd} 126805p {vdd} 126820p 0 128305p 0 128320p {vdd} 129805p {vdd}
+ 129820p 0 130305p 0 130320p {vdd} 131305p {vdd} 131320p 0 131805p 0 131820p {vdd} 132805p {vdd} 132820p 0 133805p 0
+ 133820p {vdd} 134305p {vdd} 134320p 0 135305p 0 135320p {vdd} 135805p {vdd} 135820p 0 136305p 0 136320p {vdd} 136805p {vdd}
+ 136820p 0 137805p 0 137820p {vdd} 138305p {vdd} 138320p 0 140305p 0 140320p {vdd} 140805p {vdd} 140820p 0 141805p 0
+ 141820p {vdd} 143305p {vdd} 143320p 0 144305p 0 144320p {vdd} 144805p {vdd} 144820p 0 145305p 0 145320p {vdd} 146305p {vdd}
+ 146320p 0 146805p 0 146820p {vdd} 147305p {vdd} 147320p 0 148805p 0 148820p {vdd} 149305p {vdd} 149320p 0 150805p 0
+ 150820p {vdd} 151805p {vdd} 151820p 0 152805p 0 152820p {vdd} 153805p {vdd} 153820p 0 154305p 0 154320p {vdd} 154805p {vdd}
+ 154820p 0 155305p 0 155320p {vdd} 155805p {vdd} 155820p 0 156305p 0 156320p {vdd} 156805p {vdd} 156820p 0 160305p 0
+ 160320p {vdd} 163305p {vdd} 163320p 0 163805p 0 163820p {vdd} 166305p {vdd} 166320p 0 167305p 0 167320p {vdd} 169305p {vdd}
+ 169320p 0 169805p 0 169820p {vdd} 170305p {vdd} 170320p 0 170805p 0 170820p {vdd} 172305p {vdd} 172320p 0 174305p 0
+ 174320p {vdd} 175305p {vdd} 175320p 0 175805p 0 175820p {vdd} 177305p {vdd} 177320p 0 177805p 0 177820p {vdd} 178305p {vdd}
+ 178320p 0 179305p 0 179320p {vdd} 180305p {vdd} 180320p 0 181805p 0 181820p {vdd} 182305p {vdd} 182320p 0 182805p 0
+ 182820p {vdd} 183305p {vdd} 183320p 0 183805p 0 183820p {vdd} 184805p {vdd} 184820p 0 187305p 0 187320p {vdd} 187805p {vdd}
+ 187820p 0 188305p 0 188320p {vdd} 190305p {vdd} 190320p 0 191805p 0 191820p {vdd} 193305p {vdd} 193320p 0 193805p 0
+ 193820p {vdd} 194805p {vdd} 194820p 0 195305p 0 195320p {vdd} 196305p {vdd} 196320p 0 197305p 0 197320p {vdd} 197805p {vdd}
+ 197820p 0 198805p 0 198820p {vdd} 199305p {vdd} 199320p 0 199805p 0 199820p {vdd} 200305p {vdd} 200320p 0 201305p 0
+ 201320p {vdd} 201805p {vdd} 201820p 0 203805p 0 203820p {vdd} 204305p {vdd} 204320p 0 205305p 0 205320p {vdd} 206805p {vdd}
+ 206820p 0 207805p 0 207820p {vdd} 208305p {vdd} 208320p 0 208805p 0 208820p {vdd} 209805p {vdd} 209820p 0 210305p 0
+ 210320p {vdd} 210805p {vdd} 210820p 0 212305p 0 212320p {vdd} 212805p {vdd} 212820p 0 214305p 0 214320p {vdd} 215305p {vdd}
+ 215320p 0 216305p 0 216320p {vdd} 217305p {vdd} 217320p 0 217805p 0 217820p {vdd} 218305p {vdd} 218320p 0 218805p 0
+ 218820p {vdd} 219305p {vdd} 219320p 0 219805p 0 219820p {vdd} 220305p {vdd} 220320p 0 223805p 0 223820p {vdd} 226805p {vdd}
+ 226820p 0 227305p 0 227320p {vdd} 229805p {vdd} 229820p 0 230805p 0 230820p {vdd} 232805p {vdd} 232820p 0 233305p 0
+ 233320p {vdd} 233805p {vdd} 233820p 0 234305p 0 234320p {vdd} 235805p {vdd} 235820p 0 237805p 0 237820p {vdd} 238805p {vdd}
+ 238820p 0 239305p 0 239320p {vdd} 240805p {vdd} 240820p 0 241305p 0 241320p {vdd} 241805p {vdd} 241820p 0 242805p 0
+ 242820p {vdd} 243805p {vdd} 243820p 0 245305p 0 245320p {vdd} 245805p {vdd} 245820p 0 246305p 0 246320p {vdd} 246805p {vdd}
+ 246820p 0 247305p 0 247320p {vdd} 248305p {vdd} 248320p 0 250805p 0 250820p {vdd} 251305p {vdd} 251320p 0 251805p 0
+ 251820p {vdd} 253805p {vdd} 253820p 0 255305p 0 255320p {vdd} 256805p {vdd} 256820p 0 257305p 0 257320p {vdd} 258305p {vdd}
+ 258320p 0 258805p 0 258820p {vdd} 259805p {vdd} 259820p 0 260805p 0 260820p {vdd} 261305p {vdd} 261320p 0 262305p 0
+ 262320p {vdd} 262805p {vdd} 262820p 0 263305p 0 263320p {vdd} 263805p {vdd} 263820p 0 264805p 0 264820p {vdd} 265305p {vdd}
+ 265320p 0 267305p 0 267320p {vdd} 267805p {vdd} 267820p 0 268805p 0 268820p {vdd} 270305p {vdd} 270320p 0 271305p 0
+ 271320p {vdd} 271805p {vdd} 271820p 0 272305p 0 272320p {vdd} 273305p {vdd} 273320p 0 273805p 0 273820p {vdd} 274305p {vdd}
+ 274320p 0 275805p 0 275820p {vdd} 276305p {vdd} 276320p 0 277805p 0 277820p {vdd} 278805p {vdd} 278820p 0 279805p 0
+ 279820p {vdd} 280805p {vdd} 280820p 0 281305p 0 281320p {vdd} 281805p {vdd} 281820p 0 282305p 0 282320p {vdd} 282805p {vdd}
+ 282820p 0 283305p 0 283320p {vdd} 283805p {vdd} 283820p 0 287305p 0 287320p {vdd})
Vtxin1 txin1 0 pwl(
+ 0p 0 1430p 0 1445p {vdd} 1930p {vdd} 1945p 0 2430p 0 2445p {vdd} 3430p {vdd} 3445p 0 3930p 0
+ 3945p {vdd} 4430p {vdd} 4445p 0 5930p 0 5945p {vdd} 6430p {vdd} 6445p 0 7930p 0 7945p {vdd} 8930p {vdd}
+ 8945p 0 9930p 0 9945p {vdd} 10930p {vdd} 10945p 0 11430p 0 11445p {vdd} 11930p {vdd} 11945p 0 12430p 0
+ 12445p {vdd} 12930p {vdd} 12945p 0 13430p 0 13445p {vdd} 13930p {vdd} 13945p 0 17430p 0 17445p {vdd} 20430p {vdd}
+ 20445p 0 20930p 0 20945p {vdd} 23430p {vdd} 23445p 0 24430p 0 24445p {vdd} 26430p {vdd} 26445p 0 26930p 0
+ 26945p {vdd} 27430p {vdd} 27445p 0 27930p 0 27945p {vdd} 29430p {vdd} 29445p 0 31430p 0 31445p {vdd} 32430p {vdd}
+ 32445p 0 32930p 0 32945p {vdd} 34430p {vdd} 34445p 0 34930p 0 34945p {vdd} 35430p {vdd} 35445p 0 36430p 0
+ 36445p {vdd} 37430p {vdd} 37445p 0 38930p 0 38945p {vdd} 39430p {vdd} 39445p 0 39930p 0 39945p {vdd} 40430p {vdd}
+ 40445p 0 40930p 0 40945p {vdd} 41930p {vdd} 41945p 0 44430p 0 44445p {vdd} 44930p {vdd} 44945p 0 45430p 0
+ 45445p {vdd} 47430p {vdd} 47445p 0 48930p 0 48945p {vdd} 50430p {vdd} 50445p 0 50930p 0 50945p {vdd} 51930p {vdd}
+ 51945p 0 52430p 0 52445p {vdd} 53430p {vdd} 53445p 0 54430p 0 54445p {vdd} 54930p {vdd} 54945p 0 55930p 0
+ 55945p {vdd} 56430p {vdd} 56445p 0 56930p 0 56945p {vdd} 57430p {vdd} 57445p 0 58430p 0 58445p {vdd} 58930p {vdd}
+ 58945p 0 60930p 0 60945p {vdd} 61430p {vdd} 61445p 0 62430p 0 62445p {vdd} 63930p {vdd} 63945p 0 64930p 0
+ 64945p {vdd} 65430p {vdd} 65445p 0 65930p 0 65945p {vdd} 66930p {vdd} 66945p 0 67430p 0 67445p {vdd} 67930p {vdd}
+ 67945p 0 69430p 0 69445p {vdd} 69930p {vdd} 69945p 0 71430p 0 71445p {vdd} 72430p {vdd} 72445p 0 73430p 0
+ 73445p {vdd} 74430p {vdd} 74445p 0 74930p 0 74945p {vdd} 75430p {vdd} 75445p 0 75930p 0 75945p {vdd} 76430p {vdd}
+ 76445p 0 76930p 0 76945p {vdd} 77430p {vdd} 77445p 0 80930p 0 80945p {vdd} 83930p {vdd} 83945p 0 84430p 0
+ 84445p {vdd} 86930p {vdd} 86945p 0 87930p 0 87945p {vdd} 89930p {vdd} 89945p 0 90430p 0 90445p {vdd} 90930p {vdd}
+ 90945p 0 91430p 0 91445p {vdd} 92930p {vdd} 92945p 0 94930p 0 94945p {vdd} 95930p {vdd} 95945p 0 96430p 0
+ 96445p {vdd} 97930p {vdd} 97945p 0 98430p 0 98445p {vdd} 98930p {vdd} 98945p 0 99930p 0 99945p {vdd} 100930p {vdd}
+ 100945p 0 102430p 0 102445p {vdd} 102930p {vdd} 102945p 0 103430p 0 103445p {vdd} 103930p {vdd} 103945p 0 104430p 0
+ 104445p {vdd} 105430p {vdd} 105445p 0 107930p 0 107945p {vdd} 108430p {vdd} 108445p 0 108930p 0 108945p {vdd} 110930p {vdd}
+ 110945p 0 112430p 0 112445p {vdd} 113930p {vdd} 113945p 0 114430p 0 114445p {vdd} 115430p {vdd} 115445p 0 115930p 0
+ 115945p {vdd} 116930p {vdd} 116945p 0 117930p 0 117945p {vdd} 118430p {vdd} 118445p 0 119430p 0 119445p {vdd} 119930p {vdd}
+ 119945p 0 120430p 0 120445p {vdd} 120930p {vdd} 120945p 0 121930p 0 121945p {vdd} 122430p {vdd} 122445p 0 124430p 0
+ 124445p {vdd} 124930p {vdd} 124945p 0 125930p 0 125945p {vdd} 127430p {vdd} 127445p 0 128430p 0 128445p {vdd} 128930p {vdd}
+ 128945p 0 129430p 0 129445p {vdd} 130430p {vdd} 130445p 0 130930p 0 130945p {vdd} 131430p {vdd} 131445p 0 132930p 0
+ 132945p {vdd} 133430p {vdd} 133445p 0 134930p 0 134945p {vdd} 135930p {vdd} 135945p 0 136930p 0 136945p {vdd} 137930p {vdd}
+ 137945p 0 138430p 0 138445p {vdd} 138930p {vdd} 138945p 0 139430p 0 139445p {vdd} 139930p {vdd} 139945p 0 140430p 0
+ 140445p {vdd} 140930p {vdd} 140945p 0 144430p 0 144445p {vdd} 147430p {vdd} 147445p 0 147930p 0 147945p {vdd} 150430p {vdd}
+ 150445p 0 151430p 0 151445p {vdd} 153430p {vdd} 153445p 0 153930p 0 153945p {vdd} 154430p {vdd} 154445p 0 154930p 0
+ 154945p {vdd} 156430p {vdd} 156445p 0 158430p 0 158445p {vdd} 159430p {vdd} 159445p 0 159930p 0 159945p {vdd} 161430p {vdd}
+ 161445p 0 161930p 0 161945p {vdd} 162430p {vdd} 162445p 0 163430p 0 163445p {vdd} 164430p {vdd} 164445p 0 165930p 0
+ 165945p {vdd} 166430p {vdd} 166445p 0 166930p 0 166945p {vdd} 167430p {vdd} 167445p 0 167930p 0 167945p {vdd} 168930p {vdd}
+ 168945p 0 171430p 0 171445p {vdd} 171930p {vdd} 171945p 0 172430p 0 172445p {vdd} 174430p {vdd} 174445p 0 175930p 0
+ 175945p {vdd} 177430p {vdd} 177445p 0 177930p 0 177945p {vdd} 178930p {vdd} 178945p 0 179430p 0 179445p {vdd} 180430p {vdd}
+ 180445p 0 181430p 0 181445p {vdd} 181930p {vdd} 181945p 0 182930p 0 182945p {vdd} 183430p {vdd} 183445p 0 183930p 0
+ 183945p {vdd} 184430p {vdd} 184445p 0 185430p 0 185445p {vdd} 185930p {vdd} 185945p 0 187930p 0 187945p {vdd} 188430p {vdd}
+ 188445p 0 189430p 0 189445p {vdd} 190930p {vdd} 190945p 0 191930p 0 191945p {vdd} 192430p {vdd} 192445p 0 192930p 0
+ 192945p {vdd} 193930p {vdd} 193945p 0 194430p 0 194445p {vdd} 194930p {vdd} 194945p 0 196430p 0 196445p {vdd} 196930p {vdd}
+ 196945p 0 198430p 0 198445p {vdd} 199430p {vdd} 199445p 0 200430p 0 200445p {vdd} 201430p {vdd} 201445p 0 201930p 0
+ 201945p {vdd} 202430p {vdd} 202445p 0 202930p 0 202945p {vdd} 203430p {vdd} 203445p 0 203930p 0 203945p {vdd} 204430p {vdd}
+ 204445p 0 207930p 0 207945p {vdd} 210930p {vdd} 210945p 0 211430p 0 211445p {vdd} 213930p {vdd} 213945p 0 214930p 0
+ 214945p {vdd} 216930p {vdd} 216945p 0 217430p 0 217445p {vdd} 217930p {vdd} 217945p 0 218430p 0 218445p {vdd} 219930p {vdd}
+ 219945p 0 221930p 0 221945p {vdd} 222930p {vdd} 222945p 0 223430p 0 223445p {vdd} 224930p {vdd} 224945p 0 225430p 0
+ 225445p {vdd} 225930p {vdd} 225945p 0 226930p 0 226945p {vdd} 227930p {vdd} 227945p 0 229430p 0 229445p {vdd} 229930p {vdd}
+ 229945p 0 230430p 0 230445p {vdd} 230930p {vdd} 230945p 0 231430p 0 231445p {vdd} 232430p {vdd} 232445p 0 234930p 0
+ 234945p {vdd} 235430p {vdd} 235445p 0 235930p 0 235945p {vdd} 237930p {vdd} 237945p 0 239430p 0 239445p {vdd} 240930p {vdd}
+ 240945p 0 241430p 0 241445p {vdd} 242430p {vdd} 242445p 0 242930p 0 242945p {vdd} 243930p {vdd} 243945p 0 244930p 0
+ 244945p {vdd} 245430p {vdd} 245445p 0 246430p 0 246445p {vdd} 246930p {vdd} 246945p 0 247430p 0 247445p {vdd} 247930p {vdd}
+ 247945p 0 248930p 0 248945p {vdd} 249430p {vdd} 249445p 0 251430p 0 251445p {vdd} 251930p {vdd} 251945p 0 252930p 0
+ 252945p {vdd} 254430p {vdd} 254445p 0 255430p 0 255445p {vdd} 255930p {vdd} 255945p 0 256430p 0 256445p {vdd} 257430p {vdd}
+ 257445p 0 257930p 0 257945p {vdd} 258430p {vdd} 258445p 0 259930p 0 259945p {vdd} 260430p {vdd} 260445p 0 261930p 0
+ 261945p {vdd} 262930p {vdd} 262945p 0 263930p 0 263945p {vdd} 264930p {vdd} 264945p 0 265430p 0 265445p {vdd} 265930p {vdd}
+ 265945p 0 266430p 0 266445p {vdd} 266930p {vdd} 266945p 0 267430p 0 267445p {vdd} 267930p {vdd} 267945p 0 271430p 0
+ 271445p {vdd} 274430p {vdd} 274445p 0 274930p 0 274945p {vdd} 277430p {vdd} 277445p 0 278430p 0 278445p {vdd} 280430p {vdd}
+ 280445p 0 280930p 0 280945p {vdd} 281430p {vdd} 281445p 0 281930p 0 281945p {vdd} 283430p {vdd} 283445p 0 285430p 0
+ 285445p {vdd} 286430p {vdd} 286445p 0 286930p 0 286945p {vdd} 288430p {vdd} 288445p 0 288930p 0 288945p {vdd})
Vtxin2 txin2 0 pwl(
+ 0p 0 1555p 0 1570p {vdd} 4555p {vdd} 4570p 0 5055p 0 5070p {vdd} 7555p {vdd} 7570p 0 8555p 0
+ 8570p {vdd} 10555p {vdd} 10570p 0 11055p 0 11070p {vdd} 11555p {vdd} 11570p 0 12055p 0 12070p {vdd} 13555p {vdd}
+ 13570p 0 15555p 0 15570p {vdd} 16555p {vdd} 16570p 0 17055p 0 17070p {vdd} 18555p {vdd} 18570p 0 19055p 0
+ 19070p {vdd} 19555p {vdd} 19570p 0 20555p 0 20570p {vdd} 21555p {vdd} 21570p 0 23055p 0 23070p {vdd} 23555p {vdd}
+ 23570p 0 24055p 0 24070p {vdd} 24555p {vdd} 24570p 0 25055p 0 25070p {vdd} 26055p {vdd} 26070p 0 28555p 0
+ 28570p {vdd} 29055p {vdd} 29070p 0 29555p 0 29570p {vdd} 31555p {vdd} 31570p 0 33055p 0 33070p {vdd} 34555p {vdd}
+ 34570p 0 35055p 0 35070p {vdd} 36055p {vdd} 36070p 0 36555p 0 36570p {vdd} 37555p {vdd} 37570p 0 38555p 0
+ 38570p {vdd} 39055p {vdd} 39070p 0 40055p 0 40070p {vdd} 40555p {vdd} 40570p 0 41055p 0 41070p {vdd} 41555p {vdd}
+ 41570p 0 42555p 0 42570p {vdd} 43055p {vdd} 43070p 0 45055p 0 45070p {vdd} 45555p {vdd} 45570p 0 46555p 0
+ 46570p {vdd} 48055p {vdd} 48070p 0 49055p 0 49070p {vdd} 49555p {vdd} 49570p 0 50055p 0 50070p {vdd} 51055p {vdd}
+ 51070p 0 51555p 0 51570p {vdd} 52055p {vdd} 52070p 0 53555p 0 53570p {vdd} 54055p {vdd} 54070p 0 55555p 0
+ 55570p {vdd} 56555p {vdd} 56570p 0 57555p 0 57570p {vdd} 58555p {vdd} 58570p 0 59055p 0 59070p {vdd} 59555p {vdd}
+ 59570p 0 60055p 0 60070p {vdd} 60555p {vdd} 60570p 0 61055p 0 61070p {vdd} 61555p {vdd} 61570p 0 65055p 0
+ 65070p {vdd} 68055p {vdd} 68070p 0 68555p 0 68570p {vdd} 71055p {vdd} 71070p 0 72055p 0 72070p {vdd} 74055p {vdd}
+ 74070p 0 74555p 0 74570p {vdd} 75055p {vdd} 75070p 0 75555p 0 75570p {vdd} 77055p {vdd} 77070p 0 79055p 0
+ 79070p {vdd} 80055p {vdd} 80070p 0 80555p 0 80570p {vdd} 82055p {vdd} 82070p 0 82555p 0 82570p {vdd} 83055p {vdd}
+ 83070p 0 84055p 0 84070p {vdd} 85055p {vdd} 85070p 0 86555p 0 86570p {vdd} 87055p {vdd} 87070p 0 87555p 0
+ 87570p {vdd} 88055p {vdd} 88070p 0 88555p 0 88570p {vdd} 89555p {vdd} 89570p 0 92055p 0 92070p {vdd} 92555p {vdd}
+ 92570p 0 93055p 0 93070p {vdd} 95055p {vdd} 95070p 0 96555p 0 96570p {vdd} 98055p {vdd} 98070p 0 98555p 0
+ 98570p {vdd} 99555p {vdd} 99570p 0 100055p 0 100070p {vdd} 101055p {vdd} 101070p 0 102055p 0 102070p {vdd} 102555p {vdd}
+ 102570p 0 103555p 0 103570p {vdd} 104055p {vdd} 104070p 0 104555p 0 104570p {vdd} 105055p {vdd} 105070p 0 106055p 0
+ 106070p {vdd} 106555p {vdd} 106570p 0 108555p 0 108570p {vdd} 109055p {vdd} 109070p 0 110055p 0 110070p {vdd} 111555p {vdd}
+ 111570p 0 112555p 0 112570p {vdd} 113055p {vdd} 113070p 0 113555p 0 113570p {vdd} 114555p {vdd} 114570p 0 115055p 0
+ 115070p {vdd} 115555p {vdd} 115570p 0 117055p 0 117070p {vdd} 117555p {vdd} 117570p 0 119055p 0 119070p {vdd} 120055p {vdd}
+ 120070p 0 121055p 0 121070p {vdd} 122055p {vdd} 122070p 0 122555p 0 122570p {vdd} 123055p {vdd} 123070p 0 123555p 0
+ 123570p {vdd} 124055p {vdd} 124070p 0 124555p 0 124570p {vdd} 125055p {vdd} 125070p 0 128555p 0 128570p {vdd} 131555p {vdd}
+ 131570p 0 132055p 0 132070p {vdd} 134555p {vdd} 134570p 0 135555p 0 135570p {vdd} 137555p {vdd} 137570p 0 138055p 0
+ 138070p {vdd} 138555p {vdd} 138570p 0 139055p 0 139070p {vdd} 140555p {vdd} 140570p 0 142555p 0 142570p {vdd} 143555p {vdd}
+ 143570p 0 144055p 0 144070p {vdd} 145555p {vdd} 145570p 0 146055p 0 146070p {vdd} 146555p {vdd} 146570p 0 147555p 0
+ 147570p {vdd} 148555p {vdd} 148570p 0 150055p 0 150070p {vdd} 150555p {vdd} 150570p 0 151055p 0 151070p {vdd} 151555p {vdd}
+ 151570p 0 152055p 0 152070p {vdd} 153055p {vdd} 153070p 0 155555p 0 155570p {vdd} 156055p {vdd} 156070p 0 156555p 0
+ 156570p {vdd} 158555p {vdd} 158570p 0 160055p 0 160070p {vdd} 161555p {vdd} 161570p 0 162055p 0 162070p {vdd} 163055p {vdd}
+ 163070p 0 163555p 0 163570p {vdd} 164555p {vdd} 164570p 0 165555p 0 165570p {vdd} 166055p {vdd} 166070p 0 167055p 0
+ 167070p {vdd} 167555p {vdd} 167570p 0 168055p 0 168070p {vdd} 168555p {vdd} 168570p 0 169555p 0 169570p {vdd} 170055p {vdd}
+ 170070p 0 172055p 0 172070p {vdd} 172555p {vdd} 172570p 0 173555p 0 173570p {vdd} 175055p {vdd} 175070p 0 176055p 0
+ 176070p {vdd} 176555p {vdd} 176570p 0 177055p 0 177070p {vdd} 178055p {vdd} 178070p 0 178555p 0 178570p {vdd} 179055p {vdd}
+ 179070p 0 180555p 0 180570p {vdd} 181055p {vdd} 181070p 0 182555p 0 182570p {vdd} 183555p {vdd} 183570p 0 184555p 0
+ 184570p {vdd} 185555p {vdd} 185570p 0 186055p 0 186070p {vdd} 186555p {vdd} 186570p 0 187055p 0 187070p {vdd} 187555p {vdd}
+ 187570p 0 188055p 0 188070p {vdd} 188555p {vdd} 188570p 0 192055p 0 192070p {vdd} 195055p {vdd} 195070p 0 195555p 0
+ 195570p {vdd} 198055p {vdd} 198070p 0 199055p 0 199070p {vdd} 201055p {vdd} 201070p 0 201555p 0 201570p {vdd} 202055p {vdd}
+ 202070p 0 202555p 0 202570p {vdd} 204055p {vdd} 204070p 0 206055p 0 206070p {vdd} 207055p {vdd} 207070p 0 207555p 0
+ 207570p {vdd} 209055p {vdd} 209070p 0 209555p 0 209570p {vdd} 210055p {vdd} 210070p 0 211055p 0 211070p {vdd} 212055p {vdd}
+ 212070p 0 213555p 0 213570p {vdd} 214055p {vdd} 214070p 0 214555p 0 214570p {vdd} 215055p {vdd} 215070p 0 215555p 0
+ 215570p {vdd} 216555p {vdd} 216570p 0 219055p 0 219070p {vdd} 219555p {vdd} 219570p 0 220055p 0 220070p {vdd} 222055p {vdd}
+ 222070p 0 223555p 0 223570p {vdd} 225055p {vdd} 225070p 0 225555p 0 225570p {vdd} 226555p {vdd} 226570p 0 227055p 0
+ 227070p {vdd} 228055p {vdd} 228070p 0 229055p 0 229070p {vdd} 229555p {vdd} 229570p 0 230555p 0 230570p {vdd} 231055p {vdd}
+ 231070p 0 231555p 0 231570p {vdd} 232055p {vdd} 232070p 0 233055p 0 233070p {vdd} 233555p {vdd} 233570p 0 235555p 0
+ 235570p {vdd} 236055p {vdd} 236070p 0 237055p 0 237070p {vdd} 238555p {vdd} 238570p 0 239555p 0 239570p {vdd} 240055p {vdd}
+ 240070p 0 240555p 0 240570p {vdd} 241555p {vdd} 241570p 0 242055p 0 242070p {vdd} 242555p {vdd} 242570p 0 244055p 0
+ 244070p {vdd} 244555p {vdd} 244570p 0 246055p 0 246070p {vdd} 247055p {vdd} 247070p 0 248055p 0 248070p {vdd} 249055p {vdd}
+ 249070p 0 249555p 0 249570p {vdd} 250055p {vdd} 250070p 0 250555p 0 250570p {vdd} 251055p {vdd} 251070p 0 251555p 0
+ 251570p {vdd} 252055p {vdd} 252070p 0 255555p 0 255570p {vdd} 258555p {vdd} 258570p 0 259055p 0 259070p {vdd} 261555p {vdd}
+ 261570p 0 262555p 0 262570p {vdd} 264555p {vdd} 264570p 0 265055p 0 265070p {vdd} 265555p {vdd} 265570p 0 266055p 0
+ 266070p {vdd} 267555p {vdd} 267570p 0 269555p 0 269570p {vdd} 270555p {vdd} 270570p 0 271055p 0 271070p {vdd} 272555p {vdd}
+ 272570p 0 273055p 0 273070p {vdd} 273555p {vdd} 273570p 0 274555p 0 274570p {vdd} 275555p {vdd} 275570p 0 277055p 0
+ 277070p {vdd} 277555p {vdd} 277570p 0 278055p 0 278070p {vdd} 278555p {vdd} 278570p 0 279055p 0 279070p {vdd} 280055p {vdd}
+ 280070p 0 282555p 0 282570p {vdd} 283055p {vdd} 283070p 0 283555p 0 283570p {vdd} 285555p {vdd} 285570p 0 287055p 0
+ 287070p {vdd} 288555p {vdd} 288570p 0 289055p 0 289070p {vdd})
Vtxin3 txin3 0 pwl(
+ 0p 0 1180p 0 1195p {vdd} 2680p {vdd} 2695p 0 3180p 0 3195p {vdd} 3680p {vdd} 3695p 0 4680p 0
+ 4695p {vdd} 5680p {vdd} 5695p 0 7180p 0 7195p {vdd} 7680p {vdd} 7695p 0 8180p 0 8195p {vdd} 8680p {vdd}
+ 8695p 0 9180p 0 9195p {vdd} 10180p {vdd} 10195p 0 12680p 0 12695p {vdd} 13180p {vdd} 13195p 0 13680p 0
+ 13695p {vdd} 15680p {vdd} 15695p 0 17180p 0 17195p {vdd} 18680p {vdd} 18695p 0 19180p 0 19195p {vdd} 20180p {vdd}
+ 20195p 0 20680p 0 20695p {vdd} 21680p {vdd} 21695p 0 22680p 0 22695p {vdd} 23180p {vdd} 23195p 0 24180p 0
+ 24195p {vdd} 24680p {vdd} 24695p 0 25180p 0 25195p {vdd} 25680p {vdd} 25695p 0 26680p 0 26695p {vdd} 27180p {vdd}
+ 27195p 0 29180p 0 29195p {vdd} 29680p {vdd} 29695p 0 30680p 0 30695p {vdd} 32180p {vdd} 32195p 0 33180p 0
+ 33195p {vdd} 33680p {vdd} 33695p 0 34180p 0 34195p {vdd} 35180p {vdd} 35195p 0 35680p 0 35695p {vdd} 36180p {vdd}
+ 36195p 0 37680p 0 37695p {vdd} 38180p {vdd} 38195p 0 39680p 0 39695p {vdd} 40680p {vdd} 40695p 0 41680p 0
+ 41695p {vdd} 42680p {vdd} 42695p 0 43180p 0 43195p {vdd} 43680p {vdd} 43695p 0 44180p 0 44195p {vdd} 44680p {vdd}
+ 44695p 0 45180p 0 45195p {vdd} 45680p {vdd} 45695p 0 49180p 0 49195p {vdd} 52180p {vdd} 52195p 0 52680p 0
+ 52695p {vdd} 55180p {vdd} 55195p 0 56180p 0 56195p {vdd} 58180p {vdd} 58195p 0 58680p 0 58695p {vdd} 59180p {vdd}
+ 59195p 0 59680p 0 59695p {vdd} 61180p {vdd} 61195p 0 63180p 0 63195p {vdd} 64180p {vdd} 64195p 0 64680p 0
+ 64695p {vdd} 66180p {vdd} 66195p 0 66680p 0 66695p {vdd} 67180p {vdd} 67195p 0 68180p 0 68195p {vdd} 69180p {vdd}
+ 69195p 0 70680p 0 70695p {vdd} 71180p {vdd} 71195p 0 71680p 0 71695p {vdd} 72180p {vdd} 72195p 0 72680p 0
+ 72695p {vdd} 73680p {vdd} 73695p 0 76180p 0 76195p {vdd} 76680p {vdd} 76695p 0 77180p 0 77195p {vdd} 79180p {vdd}
+ 79195p 0 80680p 0 80695p {vdd} 82180p {vdd} 82195p 0 82680p 0 82695p {vdd} 83680p {vdd} 83695p 0 84180p 0
+ 84195p {vdd} 85180p {vdd} 85195p 0 86180p 0 86195p {vdd} 86680p {vdd} 86695p 0 87680p 0 87695p {vdd} 88180p {vdd}
+ 88195p 0 88680p 0 88695p {vdd} 89180p {vdd} 89195p 0 90180p 0 90195p {vdd} 90680p {vdd} 90695p 0 92680p 0
+ 92695p {vdd} 93180p {vdd} 93195p 0 94180p 0 94195p {vdd} 95680p {vdd} 95695p 0 96680p 0 96695p {vdd} 97180p {vdd}
+ 97195p 0 97680p 0 97695p {vdd} 98680p {vdd} 98695p 0 99180p 0 99195p {vdd} 99680p {vdd} 99695p 0 101180p 0
+ 101195p {vdd} 101680p {vdd} 101695p 0 103180p 0 103195p {vdd} 104180p {vdd} 104195p 0 105180p 0 105195p {vdd} 106180p {vdd}
+ 106195p 0 106680p 0 106695p {vdd} 107180p {vdd} 107195p 0 107680p 0 107695p {vdd} 108180p {vdd} 108195p 0 108680p 0
+ 108695p {vdd} 109180p {vdd} 109195p 0 112680p 0 112695p {vdd} 115680p {vdd} 115695p 0 116180p 0 116195p {vdd} 118680p {vdd}
+ 118695p 0 119680p 0 119695p {vdd} 121680p {vdd} 121695p 0 122180p 0 122195p {vdd} 122680p {vdd} 122695p 0 123180p 0
+ 123195p {vdd} 124680p {vdd} 124695p 0 126680p 0 126695p {vdd} 127680p {vdd} 127695p 0 128180p 0 128195p {vdd} 129680p {vdd}
+ 129695p 0 130180p 0 130195p {vdd} 130680p {vdd} 130695p 0 131680p 0 131695p {vdd} 132680p {vdd} 132695p 0 134180p 0
+ 134195p {vdd} 134680p {vdd} 134695p 0 135180p 0 135195p {vdd} 135680p {vdd} 135695p 0 136180p 0 136195p {vdd} 137180p {vdd}
+ 137195p 0 139680p 0 139695p {vdd} 140180p {vdd} 140195p 0 140680p 0 140695p {vdd} 142680p {vdd} 142695p 0 144180p 0
+ 144195p {vdd} 145680p {vdd} 145695p 0 146180p 0 146195p {vdd} 147180p {vdd} 147195p 0 147680p 0 147695p {vdd} 148680p {vdd}
+ 148695p 0 149680p 0 149695p {vdd} 150180p {vdd} 150195p 0 151180p 0 151195p {vdd} 151680p {vdd} 151695p 0 152180p 0
+ 152195p {vdd} 152680p {vdd} 152695p 0 153680p 0 153695p {vdd} 154180p {vdd} 154195p 0 156180p 0 156195p {vdd} 156680p {vdd}
+ 156695p 0 157680p 0 157695p {vdd} 159180p {vdd} 159195p 0 160180p 0 160195p {vdd} 160680p {vdd} 160695p 0 161180p 0
+ 161195p {vdd} 162180p {vdd} 162195p 0 162680p 0 162695p {vdd} 163180p {vdd} 163195p 0 164680p 0 164695p {vdd} 165180p {vdd}
+ 165195p 0 166680p 0 166695p {vdd} 167680p {vdd} 167695p 0 168680p 0 168695p {vdd} 169680p {vdd} 169695p 0 170180p 0
+ 170195p {vdd} 170680p {vdd} 170695p 0 171180p 0 171195p {vdd} 171680p {vdd} 171695p 0 172180p 0 172195p {vdd} 172680p {vdd}
+ 172695p 0 176180p 0 176195p {vdd} 179180p {vdd} 179195p 0 179680p 0 179695p {vdd} 182180p {vdd} 182195p 0 183180p 0
+ 183195p {vdd} 185180p {vdd} 185195p 0 185680p 0 185695p {vdd} 186180p {vdd} 186195p 0 186680p 0 186695p {vdd} 188180p {vdd}
+ 188195p 0 190180p 0 190195p {vdd} 191180p {vdd} 191195p 0 191680p 0 191695p {vdd} 193180p {vdd} 193195p 0 193680p 0
+ 193695p {vdd} 194180p {vdd} 194195p 0 195180p 0 195195p {vdd} 196180p {vdd} 196195p 0 197680p 0 197695p {vdd} 198180p {vdd}
+ 198195p 0 198680p 0 198695p {vdd} 199180p {vdd} 199195p 0 199680p 0 199695p {vdd} 200680p {vdd} 200695p 0 203180p 0
+ 203195p {vdd} 203680p {vdd} 203695p 0 204180p 0 204195p {vdd} 206180p {vdd} 206195p 0 207680p 0 207695p {vdd} 209180p {vdd}
+ 209195p 0 209680p 0 209695p {vdd} 210680p {vdd} 210695p 0 211180p 0 211195p {vdd} 212180p {vdd} 212195p 0 213180p 0
+ 213195p {vdd} 213680p {vdd} 213695p 0 214680p 0 214695p {vdd} 215180p {vdd} 215195p 0 215680p 0 215695p {vdd} 216180p {vdd}
+ 216195p 0 217180p 0 217195p {vdd} 217680p {vdd} 217695p 0 219680p 0 219695p {vdd} 220180p {vdd} 220195p 0 221180p 0
+ 221195p {vdd} 222680p {vdd} 222695p 0 223680p 0 223695p {vdd} 224180p {vdd} 224195p 0 224680p 0 224695p {vdd} 225680p {vdd}
+ 225695p 0 226180p 0 226195p {vdd} 226680p {vdd} 226695p 0 228180p 0 228195p {vdd} 228680p {vdd} 228695p 0 230180p 0
+ 230195p {vdd} 231180p {vdd} 231195p 0 232180p 0 232195p {vdd} 233180p {vdd} 233195p 0 233680p 0 233695p {vdd} 234180p {vdd}
+ 234195p 0 234680p 0 234695p {vdd} 235180p {vdd} 235195p 0 235680p 0 235695p {vdd} 236180p {vdd} 236195p 0 239680p 0
+ 239695p {vdd} 242680p {vdd} 242695p 0 243180p 0 243195p {vdd} 245680p {vdd} 245695p 0 246680p 0 246695p {vdd} 248680p {vdd}
+ 248695p 0 249180p 0 249195p {vdd} 249680p {vdd} 249695p 0 250180p 0 250195p {vdd} 251680p {vdd} 251695p 0 253680p 0
+ 253695p {vdd} 254680p {vdd} 254695p 0 255180p 0 255195p {vdd} 256680p {vdd} 256695p 0 257180p 0 257195p {vdd} 257680p {vdd}
+ 257695p 0 258680p 0 258695p {vdd} 259680p {vdd} 259695p 0 261180p 0 261195p {vdd} 261680p {vdd} 261695p 0 262180p 0
+ 262195p {vdd} 262680p {vdd} 262695p 0 263180p 0 263195p {vdd} 264180p {vdd} 264195p 0 266680p 0 266695p {vdd} 267180p {vdd}
+ 267195p 0 267680p 0 267695p {vdd} 269680p {vdd} 269695p 0 271180p 0 271195p {vdd} 272680p {vdd} 272695p 0 273180p 0
+ 273195p {vdd} 274180p {vdd} 274195p 0 274680p 0 274695p {vdd} 275680p {vdd} 275695p 0 276680p 0 276695p {vdd} 277180p {vdd}
+ 277195p 0 278180p 0 278195p {vdd} 278680p {vdd} 278695p 0 279180p 0 279195p {vdd} 279680p {vdd} 279695p 0 280680p 0
+ 280695p {vdd} 281180p {vdd} 281195p 0 283180p 0 283195p {vdd} 283680p {vdd} 283695p 0 284680p 0 284695p {vdd} 286180p {vdd}
+ 286195p 0 287180p 0 287195p {vdd} 287680p {vdd} 287695p 0 288180p 0 288195p {vdd})
