* ota_note case: the loop deck includes no cell
